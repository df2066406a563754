VARBIC pair second-stage loops, Q channel, phase trim at its top end
.include circuits/pair.spice
.include benches/lib/pair_fixture.inc
.include benches/lib/static.inc
.include benches/lib/idle_pair_open.inc
.include benches/lib/pair_codes.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5

* PROBES
* between Q's second-stage R_F returns and its stage inputs, where the pair
* closes them; I's loops stay closed
vprp fb2p_q xp_q dc 0 ac 1
vprn fb2n_q xn_q dc 0 ac 1
iprp 0 xp_q dc 0 ac 0
iprn 0 xn_q dc 0 ac 0
xpair vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q iref en
+ di0 di1 di2 di3 di4 di5 di6 di7 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q_i q_q
+ g0 g1 g2 g3 g4 g5 p0 p1 p2 p3 p4
+ x1p_i x1n_i xp_i xn_i x1p_i x1n_i xp_i xn_i vcmfb_i vcmfb_i
+ x1p_q x1n_q xp_q xn_q x1p_q x1n_q fb2p_q fb2n_q vcmfb_q vcmfb_q pair_open

.control
set num_threads=1
* each gmin step of an operating point gives up after 15 iterations, not 50, and
* takes a smaller step: about a third fewer iterations, the same solution
option klu rshunt=1e12 itl2=15
* Settings 0 and 5 only. Setting 5 gives the channel's lowest margin (common
* mode) at four corners and 0 (differential) at ff_hot, and a sweep of the
* pair over 0, 3, 4 and 5 at both trim ends found 3 and 4 higher at every
* corner.
set settings = ( 0 5 )
set halves = ( 1 -1 )
set yp = xp_q

* TIAN PROBE SWEEPS
* As benches/lib/tian.inc, into loop_code<gain code>_g<setting>_<half>.txt,
* with Q's gain and phase codes at 63 and 31. The gain trim does not enter this
* loop, and at phase code 31 Q's outputs carry the phase trim's whole 0.3 pF;
* at the other end they carry its off residue, about the channel's own load,
* which the channel's loop bench covers. Only Q is probed: I takes the
* complement, so in a nominal run it is Q at its other end.
foreach end 1
  let gain_trim = 63*$end
  let phase_trim = 31*$end
  alter vgtcode dc=$&gain_trim
  alter vptcode dc=$&phase_trim
  set code = "$&gain_trim"
  foreach g {$settings}
    alter vgcode dc={$g}
    foreach h {$halves}
      alter vprp acmag=1
      alter vprn acmag={$h}
      alter iprp acmag=0
      alter iprn acmag=0
      ac dec 40 1e5 3e9
      let va = v({$yp})
      let ia = i(vprp)
      set injected = {$curplot}
      let sign = {$h}
      set half = cm
      if sign lt 0
        set half = dm
      end
      alter vprp acmag=0
      alter vprn acmag=0
      alter iprp acmag=1
      alter iprn acmag={$h}
      ac dec 40 1e5 3e9
      let vc = v({$yp})
      let ic = i(vprp)
      let va = {$injected}.va
      let ia = {$injected}.ia
      wrdata loop_code{$code}_g{$g}_{$half}.txt va ia vc ic
    end
  end
end
.endc
.end
