OTA loop gain, phase margins and noise on the drawn core

* One path of the extracted resonator around its OTA, the other path held cleared. The path's switch
* gates are held by sources in one phase state for the small-signal runs, and clocked for the transient
* that sets the DC of the floating nodes. p1 and p2 are the holding and integrating phases of the path
* under test, phi1 and phi2 for path A and phi2 and phi1 for path B.
.param hold=1 integ=0 clear=0
.param dmv=0 dmi=0 cmv=0 cmi=0 noise_in=0 swing=0
.param cm_offset=0 shift_offset=0 clocked=0
.param tck=500n tedge=1n
.param big=1meg

* Supply through the package resistance, the OTA on its own meter
Vsupply supply_src 0 {vdd}
Rsupply supply_src vdd 0.5
Vmeter vdd vdd_ota 0

* References
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 10
Cvcm vcm 0 100p
Vrefp refp_src 0 {vcm+vfs/2}
Rrefp refp_src vrefp 10
Crefp vrefp 0 100p
Vrefn refn_src 0 {vcm-vfs/2}
Rrefn refn_src vrefn 10
Crefn vrefn 0 100p

* Input at VCM through the source resistance
Rinp vcm inp 200
Rinn vcm inn 200

* Bias current drawn out of IBIAS
Ibias ibias 0 10u
Xbias vdd 0 ibias iba ibb bias

* Switch gates
* Each source holds the state's level for .op, .ac and .noise. With clocked = 1 it clocks the
* path's holding phase p1 and integrating phase p2 instead, with 9 ns gaps and 1 ns edges.
.param lhold={vdd*(hold+clear)} linteg={vdd*integ}
Vp1 p1_src 0 dc {lhold} PULSE({clocked*vdd+(1-clocked)*lhold} {(1-clocked)*lhold} {tck/2-5n} {tedge} {tedge} {tck/2+9n} {tck})
Vp1b p1b_src 0 dc {(vdd-lhold)} PULSE({(1-clocked)*(vdd-lhold)} {clocked*vdd+(1-clocked)*(vdd-lhold)} {tck/2-5n} {tedge} {tedge} {tck/2+9n} {tck})
Vp2 p2_src 0 dc {linteg} PULSE({(1-clocked)*linteg} {clocked*vdd+(1-clocked)*linteg} {tck/2+5n} {tedge} {tedge} {tck/2-11n} {tck})
Vp2b p2b_src 0 dc {(vdd-linteg)} PULSE({clocked*vdd+(1-clocked)*(vdd-linteg)} {(1-clocked)*(vdd-linteg)} {tck/2+5n} {tedge} {tedge} {tck/2-11n} {tck})
Vp1e p1e_src 0 dc {lhold} PULSE({clocked*vdd+(1-clocked)*lhold} {(1-clocked)*lhold} {tck/2-7n} {tedge} {tedge} {tck/2+13n} {tck})
Vp1eb p1eb_src 0 dc {(vdd-lhold)} PULSE({(1-clocked)*(vdd-lhold)} {clocked*vdd+(1-clocked)*(vdd-lhold)} {tck/2-7n} {tedge} {tedge} {tck/2+13n} {tck})
Vsum sum_src 0 dc {linteg} PULSE({(1-clocked)*linteg} {clocked*vdd+(1-clocked)*linteg} {tck/2+5n} {tedge} {tedge} {tck/2-11n} {tck})
Vsumb sumb_src 0 dc {(vdd-linteg)} PULSE({clocked*vdd+(1-clocked)*(vdd-linteg)} {(1-clocked)*(vdd-linteg)} {tck/2+5n} {tedge} {tedge} {tck/2-11n} {tck})
Vinput input_src 0 dc {lhold} PULSE({clocked*vdd+(1-clocked)*lhold} {(1-clocked)*lhold} {tck/2-5n} {tedge} {tedge} {tck/2+9n} {tck})
Vinputb inputb_src 0 dc {(vdd-lhold)} PULSE({(1-clocked)*(vdd-lhold)} {clocked*vdd+(1-clocked)*(vdd-lhold)} {tck/2-5n} {tedge} {tedge} {tck/2+9n} {tck})
Vmid mid_src 0 dc {linteg} PULSE({(1-clocked)*linteg} {clocked*vdd+(1-clocked)*linteg} {tck/2+5n} {tedge} {tedge} {tck/2-11n} {tck})
Vmidb midb_src 0 dc {(vdd-linteg)} PULSE({clocked*vdd+(1-clocked)*(vdd-linteg)} {(1-clocked)*(vdd-linteg)} {tck/2+5n} {tedge} {tedge} {tck/2-11n} {tck})
Vsta sta_src 0 dc {(vdd-linteg)} PULSE({clocked*vdd+(1-clocked)*(vdd-linteg)} {(1-clocked)*(vdd-linteg)} {tck/2+5.5n} {tedge} {tedge} {tck/2-11n} {tck})
Vreset reset_src 0 dc {vdd*clear}
Vresetb resetb_src 0 dc {vdd*(1-clear)}
Vpos pos_src 0 dc 0
Vposb posb_src 0 dc {vdd}
Rp1 p1_src p1 50
Rp1b p1b_src p1b 50
Rp2 p2_src p2 50
Rp2b p2b_src p2b 50
Rp1e p1e_src p1e 50
Rp1eb p1eb_src p1eb 50
Rsum sum_src sum 50
Rsumb sumb_src sumb 50
Rreset reset_src reset 50
Rresetb resetb_src resetb 50
Rinput input_src input 50
Rinputb inputb_src inputb 50
Rmid mid_src mid 50
Rmidb midb_src midb 50
Rpos pos_src pos 50
Rsta sta_src sta 50
Rposb posb_src posb 50

* The other path held cleared
* CF is shorted and every CI and 2CF top plate sits on VCM, with its early phase held high and the
* top-plate switches to the summing nodes open. The CI bottom plates sit on VCM, so every node of the
* other path has a DC path in each state of the path under test.
Vheldon heldon_src 0 dc {vdd}
Vheldoff heldoff_src 0 dc 0
Rheldon heldon_src held_on 50
Rheldoff heldoff_src held_off 50

* Drawn core under test, opened at the OTA's outputs
* The cut netlist moves the OTA's output devices and the output plates of its Miller capacitors onto
* outp_core and outn_core, its input gate on the summing node sump onto sump_in and its supply onto
* vdd_ota. The output wiring, the sense, CF, the switches and the loop's loads stay on outp and outn. Every
* differential and common-mode loop passes through the break, so the voltage and current injections
* there give the loop gain by Tian's method. The wrapper connects the path under test and the other
* path, and brings out the summing nodes and the OTAs' sense and level-shift nets.
XDUT vdd 0 inp inn vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb held_on held_off
+ sum sumb input inputb mid midb pos posb reset resetb iba ibb outp outn peer_outp peer_outn
+ outp_core outn_core sump_in vdd_ota sump sumn ctrl v1p v1n ngp ngn vph vnl
+ peer_ctrl peer_v1p peer_v1n peer_ngp peer_ngn peer_vph peer_vnl ota_open
Vnoise sump sump_in dc 0 ac {noise_in}
Vbreakp outp outp_core dc 0 ac {dmv+cmv}
Vbreakn outn outn_core dc 0 ac {cmv-dmv}
Ibreakp 0 outp dc 0 ac {dmi+cmi}
Ibreakn 0 outn dc 0 ac {cmi-dmi}

* DC paths
* Each resistor closes a loop or sets a switched node for DC. The sense node follows the output
* common mode and each NMOS output gate follows its level shift, with the offsets that the
* clocked transient settles to. The swing and the offsets are independent sources, so that
* source stepping scales them with the supply. In the transient each source follows its own
* node from 2 ns on, so the resistors carry no current there.
* Resistors and not inductors: at ss_cold the kit's models need ngspice's transient fallback
* for the operating point, and only resistors settle there. At the loop crossings 1 MOhm is
* at most 2% of the impedance that it shunts, and every path carries the signal of the node
* that it shunts.
Vswing swing 0 dc {swing}
Vsenseoffset sense_offset 0 dc {cm_offset}
Vshiftoffset shift_offset 0 dc {shift_offset}
Vfollow follow 0 dc 0 PWL(0 0 1n 0 2n 1)
Bsump sump_dc 0 V=v(follow)>0.5 ? v(sump) : v(outp)-v(swing)
Rsump sump_dc sump {big}
Bsumn sumn_dc 0 V=v(follow)>0.5 ? v(sumn) : v(outn)+v(swing)
Rsumn sumn_dc sumn {big}
Bsense sense_dc 0 V=v(follow)>0.5 ? v(ctrl) : (v(outp)+v(outn))/2+v(sense_offset)
Rsense sense_dc ctrl {big}
Bshiftp shiftp_dc 0 V=v(follow)>0.5 ? v(ngp) : v(v1p)-v(vph)+v(vnl)+v(shift_offset)
Rshiftp shiftp_dc ngp {big}
Bshiftn shiftn_dc 0 V=v(follow)>0.5 ? v(ngn) : v(v1n)-v(vph)+v(vnl)+v(shift_offset)
Rshiftn shiftn_dc ngn {big}

* The path's comparator and its routes
* Each output carries 20 fF of route to the comparator and the decision 30 fF to the DAC, as in
* the loop. The strobe follows the loop's, the complement of p2 three gates late, so the comparator is
* latched in the holding and clear states and precharged in the integrating state.
XWO0 outp 0 cparasitic c=20f
XWO1 outn 0 cparasitic c=20f
Xcomp vdd 0 outp outn sta decision decisionb comparator
XWD decision 0 cparasitic c=30f

* Decide the latch for the operating point
* Source stepping ramps the balanced latch symmetrically and leaves it metastable, with its
* nodes near 0.67 V at ff_hot, a state that the loop never holds. While strobed, 1 MOhm pulls
* op towards ground and another on towards the supply, and once decided both sides sit at their
* rails and the resistors carry no current. The pull on op alone left the direction to the path
* of the operating point, which at ss_cold decided OTA A's latch one way at gmin 1e-12 and the
* other at 1e-10. Precharged, and in the transient from 2 ns on, each source follows its node.
Blatch latch_dc 0 V=v(follow)>0.5 ? v(xcomp.op) : v(xcomp.op)*(1-v(sta)/{vdd})
Rlatch latch_dc xcomp.op {big}
Blatchon latchon_dc 0 V=v(follow)>0.5 ? v(xcomp.on) : v(xcomp.on)+(v(vdd)-v(xcomp.on))*v(sta)/{vdd}
Rlatchon latchon_dc xcomp.on {big}

* Hold the NAND latch's floating node
* With op low, qn sits between two devices that are off and keeps the charge that the decision left on
* it, which no operating point knows. While strobed, 1 MOhm holds it at ground, its precharge level.
* Its level reaches no other node. Precharged, and in the transient from 2 ns on, the source follows
* the node.
Bstack stack_dc 0 V=v(follow)>0.5 ? v(xcomp.qn) : v(xcomp.qn)*(1-v(sta)/{vdd})
Rstack stack_dc xcomp.qn {big}

* The other path's OTA
* Its sense node and NMOS output gates get DC paths as those of the OTA under test do.
Bsensepeer sensepeer_dc 0 V=v(follow)>0.5 ? v(peer_ctrl) : (v(peer_outp)+v(peer_outn))/2+v(sense_offset)
Rsensepeer sensepeer_dc peer_ctrl {big}
Bshiftpeerp shiftpeerp_dc 0 V=v(follow)>0.5 ? v(peer_ngp) : v(peer_v1p)-v(peer_vph)+v(peer_vnl)+v(shift_offset)
Rshiftpeerp shiftpeerp_dc peer_ngp {big}
Bshiftpeern shiftpeern_dc 0 V=v(follow)>0.5 ? v(peer_ngn) : v(peer_v1n)-v(peer_vph)+v(peer_vnl)+v(shift_offset)
Rshiftpeern shiftpeern_dc peer_ngn {big}

.options method=gear reltol=1e-4

* Starting guess, since the kit's models rarely converge from zero
.nodeset v(outp)={vcm+swing} v(outn)={vcm-swing} v(outp_core)={vcm+swing} v(outn_core)={vcm-swing} v(ctrl)={vcm}
.nodeset v(sump)={vcm} v(sumn)={vcm} v(v1p)={vdd-0.4} v(v1n)={vdd-0.4}

.control
set num_threads=1
set failures = ( )

* Measure everything, or with loops = 0 only what the gain and the noise need
set loops = 1

* Settle the clocked circuit
* Each pass starts from the held holding state with the offsets of the pass before and clocks
* every switch for six periods. The level shift takes a few passes at ss_cold.
set settled = 0
set passes = 0
alterparam clocked = 1
repeat 4
  if $settled = 0
    reset
    tran 1n 3u
    let sense_error = v(ctrl) - (v(outp)+v(outn))/2
    let shift_error = v(ngp) - v(v1p) + v(vph) - v(vnl)
    meas tran sense_late avg sense_error from=2.5u to=3u
    meas tran sense_early avg sense_error from=2u to=2.5u
    meas tran shift_late avg shift_error from=2.5u to=3u
    meas tran shift_early avg shift_error from=2u to=2.5u
    meas tran supply_mean avg i(vmeter) from=2u to=3u
    let drift = max(abs(sense_late - sense_early), abs(shift_late - shift_early))
    alterparam cm_offset = $&sense_late
    alterparam shift_offset = $&shift_late
    let sense_offset_mv = sense_late*1e3
    let shift_offset_mv = shift_late*1e3
    let supply_clocked_ua = supply_mean*1e6
    let drift_mv = drift*1e3
    set sense_offset_mv = "$&sense_offset_mv"
    set shift_offset_mv = "$&shift_offset_mv"
    set supply_clocked_ua = "$&supply_clocked_ua"
    set drift_mv = "$&drift_mv"
    let passes = $passes + 1
    set passes = "$&passes"
    echo "ota: clocked pass $passes drifts by $drift_mv mV a period"
    if drift < 1m
      set settled = 1
    end
  end
end
alterparam clocked = 0
if $settled = 0
  echo "ota: the clocked transient has not settled"
  set failures = ( $failures settling )
end

* Repeat the holding state's operating point at two gmin values
if $loops = 1
  reset
  option gmin=1e-12
  op
  print all > gmin_low.txt
  option gmin=1e-10
  op
  print all > gmin_high.txt
  option gmin=1e-12
end

* Walk the holding, integrating and clear states
set out_cm_list = ( )
set sum_cm_list = ( )
set supply_list = ( )
set gain_list = ( )
set pm_diff_list = ( )
set ugf_diff_list = ( )
set pm_cm_list = ( )
set ugf_cm_list = ( )
foreach state 1 2 3
  alterparam hold = 0
  alterparam integ = 0
  alterparam clear = 0
  if $state = 1
    alterparam hold = 1
  end
  if $state = 2
    alterparam integ = 1
  end
  if $state = 3
    alterparam clear = 1
  end

  * Check the operating point
  alterparam dmv = 0
  alterparam dmi = 0
  alterparam cmv = 0
  alterparam cmi = 0
  reset
  op
  let out_cm = (v(outp)+v(outn))/2
  let sum_cm = (v(sump)+v(sumn))/2
  let supply = i(vmeter)*1e6
  set out_cm_list = ( $out_cm_list "$&out_cm" )
  set sum_cm_list = ( $sum_cm_list "$&sum_cm" )
  set supply_list = ( $supply_list "$&supply" )
  if abs(out_cm - v(vcm)) > 20m | abs(sum_cm - v(vcm)) > 20m
    echo "ota: state $state is off its common mode"
    set failures = ( $failures common_mode )
  end

  * Check the comparator's latch, decided when strobed and precharged when not
  let latch_split = abs(v(xcomp.op) - v(xcomp.on))
  let latch_floor = v(vdd) - 0.1
  if $state = 2
    if v(xcomp.op) < latch_floor | v(xcomp.on) < latch_floor
      echo "ota: state $state leaves the comparator's latch off its precharge"
      set failures = ( $failures comparator_latch )
    end
  else
    if latch_split < v(vdd)/2
      echo "ota: state $state leaves the comparator's latch undecided"
      set failures = ( $failures comparator_latch )
    end
  end

  * Differential loop, voltage then current injection
  * The phase is referred to 0 deg at 10 Hz for negative feedback. A loop that starts near
  * 180 deg feeds back positively and is referred to -180 deg, so its margin comes out negative.
  alterparam dmv = 1
  reset
  if $loops = 1
    ac dec 20 10 10g
  else
    ac dec 2 10 100
  end
  set voltage_plot = $curplot
  let tv = -(v(outp_core)-v(outn_core))/(v(outp)-v(outn))
  let gain = (v(outp_core)-v(outn_core))/(v(sumn)-v(sump))
  let gain_db = db(gain[0])
  set gain_list = ( $gain_list "$&gain_db" )
  alterparam dmv = 0
  if $loops = 1
    alterparam dmi = 1
    reset
    ac dec 20 10 10g
    let ir = i(vbreakp) - i(vbreakn)
    let ti = ir/(2 - ir)
    let tv = {$voltage_plot}.tv
    let loop = (tv*ti - 1)/(2 + tv + ti)
    let loop_db = db(loop)
    let loop_deg = cph(loop)*180/pi
    let turns = floor((loop_deg[0] + 90)/360)
    let loop_deg = loop_deg - 360*turns
    if loop_deg[0] > 90
      let loop_deg = loop_deg - 360
    end
    let ugf = 0
    let phase_at = 0
    * Measure only a loop that falls through 0 dB. ngspice reports a measure out of its interval as an
    * error, which would stop the bench before it can refuse.
    let last_db = loop_db[length(loop_db)-1]
    if loop_db[0] > 0 & last_db < 0
      meas ac ugf when loop_db=0 fall=last
      meas ac phase_at find loop_deg at=ugf
    end
    let pm = 180 + phase_at
    let ugf_mhz = ugf/1e6
    set ugf_diff_list = ( $ugf_diff_list "$&ugf_mhz" )
    set pm_diff_list = ( $pm_diff_list "$&pm" )
    if ugf = 0
      echo "ota: state $state has no differential crossing"
      set failures = ( $failures differential_loop )
    end
    wrdata loop_diff_$state loop_db loop_deg

    * Common-mode loop
    alterparam dmi = 0
    alterparam cmv = 1
    reset
    ac dec 20 10 10g
    set voltage_plot = $curplot
    let tv = -(v(outp_core)+v(outn_core))/(v(outp)+v(outn))
    alterparam cmv = 0
    alterparam cmi = 1
    reset
    ac dec 20 10 10g
    let ir = i(vbreakp) + i(vbreakn)
    let ti = ir/(2 - ir)
    let tv = {$voltage_plot}.tv
    let loop = (tv*ti - 1)/(2 + tv + ti)
    let loop_db = db(loop)
    let loop_deg = cph(loop)*180/pi
    let turns = floor((loop_deg[0] + 90)/360)
    let loop_deg = loop_deg - 360*turns
    if loop_deg[0] > 90
      let loop_deg = loop_deg - 360
    end
    let ugf = 0
    let phase_at = 0
    let last_db = loop_db[length(loop_db)-1]
    if loop_db[0] > 0 & last_db < 0
      meas ac ugf when loop_db=0 fall=last
      meas ac phase_at find loop_deg at=ugf
    end
    let pm = 180 + phase_at
    let ugf_mhz = ugf/1e6
    set ugf_cm_list = ( $ugf_cm_list "$&ugf_mhz" )
    set pm_cm_list = ( $pm_cm_list "$&pm" )
    if ugf = 0
      echo "ota: state $state has no common-mode crossing"
      set failures = ( $failures common_mode_loop )
    end
    wrdata loop_cm_$state loop_db loop_deg
  end
end

* Gain at the state's swing, +/-0.2 V a side, in the holding state
if $loops = 1
  set swing_list = ( )
  alterparam hold = 1
  alterparam integ = 0
  alterparam clear = 0
  alterparam cmi = 0
  foreach side 0.2 -0.2
    alterparam swing = $side
    alterparam dmv = 0
    reset
    op
    let out_diff = v(outp) - v(outn)
    let out_cm = (v(outp)+v(outn))/2
    let sum_cm = (v(sump)+v(sumn))/2
    if abs(out_diff - 2*$side) > 20m | abs(out_cm - v(vcm)) > 20m | abs(sum_cm - v(vcm)) > 20m
      echo "ota: the swing of $side V a side is off: $&out_diff V differential, $&out_cm V common mode"
      set failures = ( $failures swing )
    end
    if abs(v(xcomp.op) - v(xcomp.on)) < v(vdd)/2
      echo "ota: the swing of $side V a side leaves the comparator's latch undecided"
      set failures = ( $failures comparator_latch )
    end
    alterparam dmv = 1
    reset
    ac dec 2 10 100
    let gain = (v(outp_core)-v(outn_core))/(v(sumn)-v(sump))
    let gain_db = db(gain[0])
    set swing_list = ( $swing_list "$&gain_db" )
  end
  alterparam swing = 0
  alterparam dmv = 0
end

* Thermal noise in the integrating state
* Vnoise sits in series with an OTA input, so the noise referred to it is the OTA's own. The
* output noise from 1 MHz up, which holds nearly all of it, is referred back through the
* closed-loop gain at 1 MHz.
alterparam hold = 0
alterparam integ = 1
alterparam clear = 0
alterparam noise_in = 1
reset
noise v(outp,outn) vnoise dec 20 1meg 1g
set total_plot = $curplot
setplot previous
let spot = inoise_spectrum[0]
let closed_loop_gain = onoise_spectrum[0]/inoise_spectrum[0]
let noise_in_uv = {$total_plot}.onoise_total/closed_loop_gain*1e6
let noise_in_nv = spot*1e9
let noise_out_uv = {$total_plot}.onoise_total*1e6
set noise_in_uv = "$&noise_in_uv"
set noise_in_nv = "$&noise_in_nv"
set noise_out_uv = "$&noise_out_uv"

* Reduce to the figures
compose out_cm_values values $out_cm_list
compose sum_cm_values values $sum_cm_list
compose supply_values values $supply_list
compose gain_values values $gain_list
echo "ota: states holding, integrating, clear"
echo "ota: output common mode $out_cm_list V"
echo "ota: summing-node common mode $sum_cm_list V"
echo "ota: gain $gain_list dB"
if $loops = 1
  compose swing_values values $swing_list
  compose pm_diff_values values $pm_diff_list
  compose ugf_diff_values values $ugf_diff_list
  compose pm_cm_values values $pm_cm_list
  compose ugf_cm_values values $ugf_cm_list
  echo "ota: differential margin $pm_diff_list deg at $ugf_diff_list MHz"
  echo "ota: common-mode margin $pm_cm_list deg at $ugf_cm_list MHz"
  echo "ota: gain at +0.2 and -0.2 V a side $swing_list dB"
end

* Print the figures only when every check above passed
if $#failures > 0
  echo "ota: refusing to measure ($failures)"
else
  let out_cm_holding_v = out_cm_values[0]
  let out_cm_integrating_v = out_cm_values[1]
  let out_cm_clear_v = out_cm_values[2]
  let sum_cm_holding_v = sum_cm_values[0]
  let sum_cm_integrating_v = sum_cm_values[1]
  let sum_cm_clear_v = sum_cm_values[2]
  let supply_ua = supply_values[0]
  let dc_gain_db = vecmin(gain_values)
  echo "out_cm_holding_v = $&out_cm_holding_v"
  echo "out_cm_integrating_v = $&out_cm_integrating_v"
  echo "out_cm_clear_v = $&out_cm_clear_v"
  echo "sum_cm_holding_v = $&sum_cm_holding_v"
  echo "sum_cm_integrating_v = $&sum_cm_integrating_v"
  echo "sum_cm_clear_v = $&sum_cm_clear_v"
  echo "supply_ua = $&supply_ua"
  echo "supply_clocked_ua = $supply_clocked_ua"
  echo "sense_offset_mv = $sense_offset_mv"
  echo "clocked_passes = $passes"
  echo "shift_offset_mv = $shift_offset_mv"
  echo "dc_gain_db = $&dc_gain_db"
  echo "noise_in_uv_estimate = $noise_in_uv"
  echo "noise_in_nv_estimate = $noise_in_nv"
  echo "noise_out_uv_estimate = $noise_out_uv"
  if $loops = 1
    let gain_swing_db = vecmin(swing_values)
    let pm_diff_deg = vecmin(pm_diff_values)
    let pm_diff_holding_deg = pm_diff_values[0]
    let pm_diff_integrating_deg = pm_diff_values[1]
    let pm_diff_clear_deg = pm_diff_values[2]
    let ugf_integrating_mhz = ugf_diff_values[1]
    let pm_cm_deg = vecmin(pm_cm_values)
    let pm_cm_holding_deg = pm_cm_values[0]
    let pm_cm_integrating_deg = pm_cm_values[1]
    let pm_cm_clear_deg = pm_cm_values[2]
    echo "gain_swing_db = $&gain_swing_db"
    echo "pm_diff_deg = $&pm_diff_deg"
    echo "pm_diff_holding_deg = $&pm_diff_holding_deg"
    echo "pm_diff_integrating_deg = $&pm_diff_integrating_deg"
    echo "pm_diff_clear_deg = $&pm_diff_clear_deg"
    echo "ugf_integrating_mhz = $&ugf_integrating_mhz"
    echo "pm_cm_deg = $&pm_cm_deg"
    echo "pm_cm_holding_deg = $&pm_cm_holding_deg"
    echo "pm_cm_integrating_deg = $&pm_cm_integrating_deg"
    echo "pm_cm_clear_deg = $&pm_cm_clear_deg"
  end
end
echo "ota: end of deck"
.endc
.end
