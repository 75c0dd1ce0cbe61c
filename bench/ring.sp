mesring free-ringing resonator, loop open
.include $ROOT/cells/modulator.sp

* Timing
* The controls change 15 ns after CK1 rises, just after phi1, as the sequencer launches them.
.param tck=500n tgap=5n tedge=1n tramp=1u tstart=1u tlaunch=15n
* Clear for ten periods, because the OTAs' level-shift refresh settles from power-up with a time
* constant of about 2.5 periods and the radius falls as it settles. At ff_hot it read 2.7e-4 higher after
* two cleared periods, and 1.2e-4 higher after six, than after twelve.
* Six free-ringing updates of each path fit radii up to 8e-5 below those of twelve at tt and ff_hot,
* because a small offset makes the updates alternate about the decay. The deck runs 9.5 us.
.param nclear=10 nring=6
.param tclear={tstart+nclear*tck+tlaunch}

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

* Input held at VCM through the source resistance
Vin in_src 0 {vcm}
Rinp in_src INP 200
Rinn in_src INN 200

* Loop open throughout, cleared from power-up, then one kicked period
* Path B's controls follow path A's half a period later, as the sequencer's phi2 latches pass them.
Vopena opena_src 0 PWL(0 0 {tramp} {vdd})
Ropena opena_src OPENA 1k
Vclra clra_src 0 PWL(0 0 {tramp} {vdd} {tclear} {vdd} {tclear+tedge} 0)
Rclra clra_src CLRA 1k
Vkicka kicka_src 0 PWL(0 0 {tclear} 0 {tclear+tedge} {vdd} {tclear+tck} {vdd} {tclear+tck+tedge} 0)
Rkicka kicka_src KICKA 1k
Vopenb openb_src 0 PWL(0 0 {tramp} {vdd}) td={tck/2}
Ropenb openb_src OPENB 1k
Vclrb clrb_src 0 PWL(0 0 {tramp} {vdd} {tclear} {vdd} {tclear+tedge} 0) td={tck/2}
Rclrb clrb_src CLRB 1k
Vkickb kickb_src 0 PWL(0 0 {tclear} 0 {tclear+tedge} {vdd} {tclear+tck} {vdd} {tclear+tck+tedge} 0) td={tck/2}
Rkickb kickb_src KICKB 1k

* Device under test and its next stages
XDUT VDD 0 INP INN VREFP VREFN VCM IBIAS CK1 CK2 OPENA KICKA CLRA OPENB KICKB CLRB DA DB P1 P2 modulator
Xouta douta DA VDD 0 sg13g2_buf_2
Xoutb doutb DB VDD 0 sg13g2_buf_2
Cdouta douta 0 20f
Cdoutb doutb 0 20f
Cp1 P1 0 20f
Cp2 P2 0 10f

* KLU gives the same samples as the default solver, 11 % faster.
.options method=gear reltol=1e-4 klu
.csparam tstart_c={tstart}
.csparam tck_c={tck}
.csparam tclear_c={tclear}
.csparam nclear_c={nclear}
.csparam nring_c={nring}
.save v(xdut.outap) v(xdut.outan) v(xdut.outbp) v(xdut.outbn)
+ v(xdut.xcore.sumap) v(xdut.xcore.suman) v(xdut.xcore.sumbp) v(xdut.xcore.sumbn)
* A 5 ns step limit gives the radius of a 1 ns one within 1e-5 with 27 % fewer points.
* The run ends with path B's last holding phase.
.tran 5n {tstart+(nclear+nring+1)*tck}

.control
set num_threads=1
run
rusage time

* Stop when the transient ended early
let tend = tstart_c + (nclear_c + nring_c + 1) * tck_c
let reached = tran1.time[length(tran1.time) - 1]
if reached < tend - 1n
  echo "ring: the transient stopped at $&reached s"
  quit 1
end

* Sample each path at the end of its integrating (phase 0) and holding (phase 1) phases, and 10 and 20 ns before
* Path A integrates in phi2 and path B in phi1, so B's kicked update comes half a period after A's.
let count = nring_c
let ring_a = vector(count)
let ring_b = vector(count)
let hold_a = vector(count)
let hold_b = vector(count)
let summing_a = vector(count)
let summing_b = vector(count)
let summing_hold_a = vector(count)
let summing_hold_b = vector(count)
let settle_a = vector(count)
let settle_b = vector(count)
let settle_hold_a = vector(count)
let settle_hold_b = vector(count)
let missing = 0
let k = 0
while k < count
  let end_a = tstart_c + (nclear_c + k + 0.5) * tck_c + 244n
  let end_b = tstart_c + (nclear_c + k + 1) * tck_c + 244n
  foreach path a b
    let phase = 0
    while phase < 2
      let state = vector(3)
      let j = 0
      while j < 3
        let t = end_{$path} - (2 - j) * 10n + phase * tck_c / 2
        let vp = 1e3
        let vn = 1e3
        meas tran vp find v(xdut.out{$path}p) at=$&t
        meas tran vn find v(xdut.out{$path}n) at=$&t
        if vp > 10 or vn > 10
          let missing = missing + 1
        end
        let state[j] = vp - vn
        let j = j + 1
      end

      * Extrapolate the settling left at the end of the phase from the last two 10 ns steps
      let last = state[2] - state[1]
      let before = state[1] - state[0]
      let ratio = 0.95
      if abs(before) > 1e-9
        let ratio = last / before
      end
      if ratio < 0 or ratio > 0.95
        let ratio = 0.95
      end
      let left = abs(last * ratio / (1 - ratio))
      if phase = 0
        let ring_{$path}[k] = state[2]
        let previous = 0
        if k > 0
          let previous = hold_{$path}[k - 1]
        end
        let settle_{$path}[k] = left / abs(state[2] - previous)
      else
        let hold_{$path}[k] = state[2]
        let settle_hold_{$path}[k] = left / abs(state[2])
      end
      let phase = phase + 1
    end

    * Summing-node error at the end of the integration and of the holding phase
    let phase = 0
    while phase < 2
      let t = end_{$path} + phase * tck_c / 2
      let sp = 1e3
      let sn = 1e3
      meas tran sp find v(xdut.xcore.sum{$path}p) at=$&t
      meas tran sn find v(xdut.xcore.sum{$path}n) at=$&t
      if sp > 10 or sn > 10
        let missing = missing + 1
      end
      if phase = 0
        let summing_{$path}[k] = sp - sn
      else
        let summing_hold_{$path}[k] = sp - sn
      end
      let phase = phase + 1
    end
  end
  let k = k + 1
end
if missing > 0
  echo "ring: $&missing samples were not found"
  quit 1
end

* Print the worst settling errors, the kicked update excluded
let last = count - 1
let settle_integrate = 100 * max(vecmax(settle_a[1,last]), vecmax(settle_b[1,last]))
let settle_hold = 100 * max(vecmax(settle_hold_a), vecmax(settle_hold_b))
echo "settling_integrate_pct = $&settle_integrate"
echo "settling_hold_pct = $&settle_hold"

* Hand the samples to the post script
setplot new
foreach name ring_a ring_b hold_a hold_b summing_a summing_b summing_hold_a summing_hold_b settle_a settle_b settle_hold_a settle_hold_b
  let $name = tran1.$name
end
set wr_singlescale
set wr_vecnames
wrdata ring.txt ring_a ring_b hold_a hold_b summing_a summing_b summing_hold_a summing_hold_b settle_a settle_b settle_hold_a settle_hold_b
.endc
.end
