mesring path-to-path gain match
.include $ROOT/cells/modulator.sp

* Timing
* Each path is cleared, kicked once with the input at +xin, cleared for a period and kicked once at -xin.
* Three cleared periods settle the OTA common modes to within a few mV, which moves no gain by 1e-4.
.param tck=500n tgap=5n tedge=1n tramp=1u tstart=1u tctl=10n
.param kick1=3 kick2={kick1+2}
.param xin=0.15

* Supply ramp through the package resistance
Vsupply supply_src 0 PWL(0 0 {tramp} {vdd})
Rsupply supply_src VDD 0.5

* Two-phase clock with real edges
.include $ROOT/bench/clocks.inc

* References and their decoupling
Vrefp refp_src 0 {vcm+vfs/2}
Rrefp refp_src VREFP 10
Crefp VREFP 0 100p
Vrefn refn_src 0 {vcm-vfs/2}
Rrefn refn_src VREFN 10
Crefn VREFN 0 100p
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src VCM 10
Cvcm VCM 0 100p

* Bias current drawn out of IBIAS, ramped with the supply
Ibias IBIAS 0 PWL(0 0 {tramp} 10u)
Rbias IBIAS 0 100meg

* DC differential input, +xin for the first kick and -xin for the second
.param tflip={tstart+(kick1+1)*tck+tck/2}
Vinp inp_src 0 PWL(0 {vcm+xin/2} {tflip} {vcm+xin/2} {tflip+tedge} {vcm-xin/2})
Rinp inp_src INP 200
Vinn inn_src 0 PWL(0 {vcm-xin/2} {tflip} {vcm-xin/2} {tflip+tedge} {vcm+xin/2})
Rinn inn_src INN 200

* Controls, changed just after phi1 rises as the sequencer does
* Path B's follow half a period later, as the sequencer's phi2 latches pass them.
* They change 10 ns after CK1 rises, among the clock's dense points. At 20 ns one mismatch sample
* stopped with 'Timestep too small' at the control edge.
* In a kicked period OPEN is low, so the bottom plates sample the input while the path holds, and
* KICK forces the reference for y = +1 in the integration that follows, whatever the comparator says.
.param on1={tstart+kick1*tck+tctl} off1={on1+tck}
.param on2={tstart+kick2*tck+tctl} off2={on2+tck}
Vclra clra_src 0 PWL(0 0 {tramp} {vdd} {on1} {vdd} {on1+tedge} 0 {off1} 0 {off1+tedge} {vdd}
+ {on2} {vdd} {on2+tedge} 0 {off2} 0 {off2+tedge} {vdd})
Rclra clra_src CLRA 1k
Vclrb clrb_src 0 PWL(0 0 {tramp} {vdd} {on1} {vdd} {on1+tedge} 0 {off1} 0 {off1+tedge} {vdd}
+ {on2} {vdd} {on2+tedge} 0 {off2} 0 {off2+tedge} {vdd}) td={tck/2}
Rclrb clrb_src CLRB 1k
Vkicka kicka_src 0 PWL(0 0 {on1} 0 {on1+tedge} {vdd} {off1} {vdd} {off1+tedge} 0
+ {on2} 0 {on2+tedge} {vdd} {off2} {vdd} {off2+tedge} 0)
Rkicka kicka_src KICKA 1k
Vkickb kickb_src 0 PWL(0 0 {on1} 0 {on1+tedge} {vdd} {off1} {vdd} {off1+tedge} 0
+ {on2} 0 {on2+tedge} {vdd} {off2} {vdd} {off2+tedge} 0) td={tck/2}
Rkickb kickb_src KICKB 1k
Vopena opena_src 0 PWL(0 0 {tramp} {vdd} {on1} {vdd} {on1+tedge} 0 {off1} 0 {off1+tedge} {vdd}
+ {on2} {vdd} {on2+tedge} 0 {off2} 0 {off2+tedge} {vdd})
Ropena opena_src OPENA 1k
Vopenb openb_src 0 PWL(0 0 {tramp} {vdd} {on1} {vdd} {on1+tedge} 0 {off1} 0 {off1+tedge} {vdd}
+ {on2} {vdd} {on2+tedge} 0 {off2} 0 {off2+tedge} {vdd}) td={tck/2}
Ropenb openb_src OPENB 1k

* Analog loop and its loads
* The decisions drive the output buffers, and phi1 and phi2 clock the sequencer in the top cell.
Xloop VDD 0 INP INN VREFP VREFN VCM IBIAS CK1 CK2 OPENA KICKA CLRA OPENB KICKB CLRB DA DB P1 P2 modulator
Xouta DOUTA DA VDD 0 sg13g2_buf_2
Xoutb DOUTB DB VDD 0 sg13g2_buf_2
Cdouta DOUTA 0 20f
Cdoutb DOUTB 0 20f
Xseqclock p1_load P1 VDD 0 sg13g2_inv_1
Xseqlatch p2_load P2 VDD 0 sg13g2_inv_1

.options method=gear reltol=1e-4
.csparam tstart_c={tstart}
.csparam tck_c={tck}
.csparam tgap_c={tgap}
.csparam tedge_c={tedge}
.csparam kick1_c={kick1}
.csparam kick2_c={kick2}
.save v(INP) v(INN) v(xloop.outap) v(xloop.outan) v(xloop.outbp) v(xloop.outbn)

* Keep the 1 ns step limit: with 10 ns, two of five mismatch samples stopped with 'Timestep too small'.
.tran 1n {tstart+(kick2+1)*tck+tck/2}

.control
set num_threads=1
run
rusage time

* Sample the input at the end of path A's holding phase and each state at the end of its integration
let xin = vector(2)
let va = vector(2)
let vb = vector(2)
let kicks = vector(2)
let kicks[0] = kick1_c
let kicks[1] = kick2_c
let k = 0
while k < 2
  let period = tstart_c + kicks[k] * tck_c
  unlet sample_inp sample_inn sample_ap sample_an sample_bp sample_bn
  let t = period + tck_c / 2 - tgap_c - 5e-9
  meas tran sample_inp find v(INP) at=$&t
  meas tran sample_inn find v(INN) at=$&t
  let t = period + tck_c - tgap_c - tedge_c - 5e-9
  meas tran sample_ap find v(xloop.outap) at=$&t
  meas tran sample_an find v(xloop.outan) at=$&t
  let t = period + tck_c + tck_c / 2 - tgap_c - tedge_c - 5e-9
  meas tran sample_bp find v(xloop.outbp) at=$&t
  meas tran sample_bn find v(xloop.outbn) at=$&t
  let xin[k] = sample_inp - sample_inn
  let va[k] = sample_ap - sample_an
  let vb[k] = sample_bp - sample_bn
  let k = k + 1
end

* Hand the samples to the post script
setplot new
let xin = tran1.xin
let va = tran1.va
let vb = tran1.vb
set wr_singlescale
set wr_vecnames
wrdata match.txt xin va vb
.endc
.end
