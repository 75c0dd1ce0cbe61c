mesring test mode
.include $ROOT/cells/resonator.sp
.include $ROOT/cells/modulator.sp
.include $ROOT/build/sequencer/sequencer.sp
.include $ROOT/cells/mesring.sp
.param tone_amp=0 tone_phase=0 test_rise=2u
.include $ROOT/bench/stimulus.inc
.include $ROOT/bench/mesring.inc

.options method=gear reltol=1e-4
.csparam tstart_c={tstart}
.csparam tck_c={tck}
.save v(VDD) v(CK1) v(TVALID) v(TDOA) v(TDOB)
.tran 1n 26u

.control
set num_threads=1
run

* Read the three pins just after every CK1 falling edge, as the tester does
let count = 48
let supply = vector(count)
let tvalid = vector(count)
let tdoa = vector(count)
let tdob = vector(count)
let k = 0
while k < count
  let t = tstart_c + k * tck_c + tck_c / 2 - 3e-9
  meas tran sample_vdd find v(VDD) at=$&t
  meas tran sample_valid find v(TVALID) at=$&t
  meas tran sample_a find v(TDOA) at=$&t
  meas tran sample_b find v(TDOB) at=$&t
  let supply[k] = sample_vdd
  let tvalid[k] = sample_valid
  let tdoa[k] = sample_a
  let tdob[k] = sample_b
  let k = k + 1
end

* Hand the samples to the post script
setplot new
let supply = tran1.supply
let tvalid = tran1.tvalid
let tdoa = tran1.tdoa
let tdob = tran1.tdob
set wr_singlescale
set wr_vecnames
wrdata testmode.txt supply tvalid tdoa tdob
.endc
.end
