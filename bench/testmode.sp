mesring test mode
.include $ROOT/cells/modulator.sp
.include $ROOT/build/sequencer/sequencer.sp
.include $ROOT/cells/mesring.sp
* Ramp the supply in 0.5 us, because the 1 us ramp stops this deck with 'Timestep too small' (trouble
* with node vdd) at 0.72 us at ss_cold, with the default solver and with KLU alike.
.param tone_amp=0 tone_phase=0 test_rise=2u tramp=0.5u
.include $ROOT/bench/stimulus.inc
.include $ROOT/bench/mesring.inc

.options method=gear reltol=1e-4
.csparam tstart_c={tstart}
.csparam tck_c={tck}
.save v(VDD) v(CK1) v(TVALID) v(TDOA) v(TDOB)
* Step limit of 5 ns, as in the modulator and ring benches: every corner still reads all 64 decisions.
* The clock edges' points and the truncation error set most steps (about 51500 accepted in 26 us), so
* the limit alone buys little time.
.tran 5n 26u

.control
set num_threads=1
run
rusage time

* Read the three pins just before every CK1 falling edge, as the tester does
* The vectors must not be named after the nodes, or v(tvalid) would read the vector.
let count = 48
let supply = vector(count)
let level_valid = vector(count)
let level_a = vector(count)
let level_b = vector(count)
let k = 0
while k < count
  let t = tstart_c + k * tck_c + tck_c / 2 - 3e-9
  meas tran sample_vdd find v(VDD) at=$&t
  meas tran sample_valid find v(TVALID) at=$&t
  meas tran sample_a find v(TDOA) at=$&t
  meas tran sample_b find v(TDOB) at=$&t
  let supply[k] = sample_vdd
  let level_valid[k] = sample_valid
  let level_a[k] = sample_a
  let level_b[k] = sample_b
  let k = k + 1
end

* Hand the samples to the post script
setplot new
let supply = tran1.supply
let level_valid = tran1.level_valid
let level_a = tran1.level_a
let level_b = tran1.level_b
set wr_singlescale
set wr_vecnames
wrdata testmode.txt supply level_valid level_a level_b
.endc
.end
