VARBIC pair first-stage loops, Q channel, both trim ends
.include circuits/pair.spice
.include benches/lib/pair_fixture.inc
.include benches/lib/static.inc
.include benches/lib/idle_pair_open.inc
.include benches/lib/pair_codes.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5

* PROBES
* between Q's R_F returns and its X1, where the pair closes them; I's loops
* stay closed
vprp fb1p_q x1p_q dc 0 ac 1
vprn fb1n_q x1n_q dc 0 ac 1
iprp 0 x1p_q dc 0 ac 0
iprn 0 x1n_q dc 0 ac 0
xpair vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q iref en
+ di0 di1 di2 di3 di4 di5 di6 di7 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
+ sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q_i q_q
+ g0 g1 g2 g3 g4 g5 p0 p1 p2 p3 p4
+ x1p_i x1n_i xp_i xn_i x1p_i x1n_i xp_i xn_i vcmfb_i vcmfb_i
+ x1p_q x1n_q xp_q xn_q fb1p_q fb1n_q xp_q xn_q vcmfb_q vcmfb_q pair_open

.control
set num_threads=1
* each gmin step of an operating point gives up after 15 iterations, not 50, and
* takes a smaller step: about a third fewer iterations, the same solution
option klu rshunt=1e12 itl2=15
* Setting 5 alone. It gives the channel's lowest margin (common mode) at
* every corner, and a sweep of the pair over 0, 1, 2 and 5 at both trim ends
* found 0, 1 and 2 no lower at any corner, their common-mode margins within
* 0.1 degree above it.
set settings = ( 5 )
set halves = ( 1 -1 )
set yp = x1p_q

* TIAN PROBE SWEEPS
* As benches/lib/tian.inc, once at each trim end (gain and phase codes at 0
* and 0, then 63 and 31), into loop_code<gain code>_g<setting>_<half>.txt.
* Only Q is probed. I takes the complement, so it sits at Q's other end, and
* in a nominal run Q's two ends cover both channels' states.
foreach end 0 1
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
