mesring closed-loop polarity
.include $ROOT/cells/modulator.sp

* Timing
* The loop closes from a cleared state twice, for ten updates of each path every time: first with
* the input at VCM, then with a square wave at fs/4 that each path samples as +xin, -xin, +xin...
* A DC input would not do for the second run, because DC is where the noise transfer peaks (1 + z^-2
* is 2 there) and the decisions keep whatever sign the cleared state gave the first one.
.param tck=500n tgap=5n tedge=1n tramp=1u tstart=1u tctl=20n
.param close1=3 updates=10 close2={close1+updates+2}
.param xin=0.2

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

* Input at VCM, then the fs/4 square wave from the second closing on
* It steps with the controls, so both paths sample +xin in the first period, -xin in the next.
.param tsquare={tstart+close2*tck+tctl}
Vinp inp_src inp_step PULSE(0 {xin} {tsquare} {tedge} {tedge} {tck-tedge} {2*tck})
Vinpdc inp_step 0 PWL(0 {vcm} {tsquare} {vcm} {tsquare+tedge} {vcm-xin/2})
Rinp inp_src INP 200
Vinn inn_src inn_step PULSE(0 {-xin} {tsquare} {tedge} {tedge} {tck-tedge} {2*tck})
Vinndc inn_step 0 PWL(0 {vcm} {tsquare} {vcm} {tsquare+tedge} {vcm+xin/2})
Rinn inn_src INN 200

* Controls, changed just after phi1 rises as the sequencer does
* Path B's follow half a period later, as the sequencer's phi2 latches pass them.
* CLR and OPEN rise with the supply and fall at each closing; CLR is held for two periods between runs.
.param on1={tstart+close1*tck+tctl} off1={tstart+(close1+updates)*tck+tctl}
.param on2={tsquare}
Vclra clra_src 0 PWL(0 0 {tramp} {vdd} {on1} {vdd} {on1+tedge} 0 {off1} 0 {off1+tedge} {vdd}
+ {on2} {vdd} {on2+tedge} 0)
Rclra clra_src CLRA 1k
Vclrb clrb_src 0 PWL(0 0 {tramp} {vdd} {on1} {vdd} {on1+tedge} 0 {off1} 0 {off1+tedge} {vdd}
+ {on2} {vdd} {on2+tedge} 0) td={tck/2}
Rclrb clrb_src CLRB 1k
Vopena opena_src 0 PWL(0 0 {tramp} {vdd} {on1} {vdd} {on1+tedge} 0 {off1} 0 {off1+tedge} {vdd}
+ {on2} {vdd} {on2+tedge} 0)
Ropena opena_src OPENA 1k
Vopenb openb_src 0 PWL(0 0 {tramp} {vdd} {on1} {vdd} {on1+tedge} 0 {off1} 0 {off1+tedge} {vdd}
+ {on2} {vdd} {on2+tedge} 0) td={tck/2}
Ropenb openb_src OPENB 1k
Vkicka kicka_src 0 0
Rkicka kicka_src KICKA 1k
Vkickb kickb_src 0 0
Rkickb kickb_src KICKB 1k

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
.csparam close1_c={close1}
.csparam close2_c={close2}
.csparam updates_c={updates}
.save v(VDD) v(INP) v(INN) v(DA) v(DB) v(xloop.outap) v(xloop.outan) v(xloop.outbp) v(xloop.outbn)
.tran 1n {tstart+(close2+updates+1)*tck}

.control
set num_threads=1
run
rusage time

* Sample every update of both runs
* Path A updates in phi2 of period p and its decision is read before CK1 falls in period p+1.
* Path B samples in phi2 of p, updates in phi1 of p+1, and its decision is read before CK1 rises in p+2.
* The vectors of the samples must not take a node's name (da, db), or v() would read them instead.
let count = 2 * updates_c
let segment = vector(count)
let xa = vector(count)
let xb = vector(count)
let va = vector(count)
let vb = vector(count)
let level_a = vector(count)
let level_b = vector(count)
let supply = vector(count)
let row = 0
let part = 0
while part < 2
  let first = close1_c
  if part > 0
    let first = close2_c
  end
  let k = 0
  while k < updates_c
    let period = tstart_c + (first + k) * tck_c
    unlet sample_xap sample_xan sample_xbp sample_xbn sample_ap sample_an sample_bp sample_bn
    unlet sample_da sample_db sample_vdd
    let t = period + tck_c / 2 - tgap_c - 5e-9
    meas tran sample_xap find v(INP) at=$&t
    meas tran sample_xan find v(INN) at=$&t
    let t = period + tck_c - tgap_c - tedge_c - 5e-9
    meas tran sample_xbp find v(INP) at=$&t
    meas tran sample_xbn find v(INN) at=$&t
    meas tran sample_ap find v(xloop.outap) at=$&t
    meas tran sample_an find v(xloop.outan) at=$&t
    let t = period + tck_c + tck_c / 2 - tgap_c - tedge_c - 5e-9
    meas tran sample_bp find v(xloop.outbp) at=$&t
    meas tran sample_bn find v(xloop.outbn) at=$&t
    let t = period + tck_c + tck_c / 2 - tgap_c - 5e-9
    meas tran sample_da find v(DA) at=$&t
    meas tran sample_vdd find v(VDD) at=$&t
    let t = period + 2 * tck_c - 5e-9
    meas tran sample_db find v(DB) at=$&t
    let segment[row] = part
    let xa[row] = sample_xap - sample_xan
    let xb[row] = sample_xbp - sample_xbn
    let va[row] = sample_ap - sample_an
    let vb[row] = sample_bp - sample_bn
    let level_a[row] = sample_da
    let level_b[row] = sample_db
    let supply[row] = sample_vdd
    let row = row + 1
    let k = k + 1
  end
  let part = part + 1
end

* Hand the samples to the post script
setplot new
let segment = tran1.segment
let xa = tran1.xa
let xb = tran1.xb
let va = tran1.va
let vb = tran1.vb
let level_a = tran1.level_a
let level_b = tran1.level_b
let supply = tran1.supply
set wr_singlescale
set wr_vecnames
wrdata loop.txt segment xa xb va vb level_a level_b supply
.endc
.end
