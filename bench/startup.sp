mesring start-up from a supply ramp
.include $ROOT/cells/modulator.sp
.include $ROOT/build/sequencer/sequencer.sp
.include $ROOT/cells/mesring.sp
.param tone_amp=0 tone_phase=0 test_rise=1 tramp=1u
.include $ROOT/bench/stimulus.inc
.include $ROOT/bench/mesring.inc

.options method=gear reltol=1e-4
.csparam tstart_c={tstart}
.csparam tck_c={tck}
.save v(VDD) v(VCM) v(xdut.xloop.outap) v(xdut.xloop.outan) v(xdut.xloop.outbp) v(xdut.xloop.outbn)
* Keep the 1 ns step: with 5 ns the sampled common modes moved by up to 5 mV on the extracted core.
* Stop 2 us, four updates of each path, past the row's 8 us, so that the record shows the common modes
* staying in the band after the limit.
.tran 1n 11.25u

.control
set num_threads=1
run
rusage time

* Sample both common modes near the end of every phase
let count = 41
let instant = vector(count)
let supply = vector(count)
let vcm_pin = vector(count)
let cm_a = vector(count)
let cm_b = vector(count)
let k = 0
while k < count
  let t = tstart_c + k * tck_c / 2 + 235e-9
  meas tran sample_vdd find v(VDD) at=$&t
  meas tran sample_vcm find v(VCM) at=$&t
  meas tran sample_ap find v(xdut.xloop.outap) at=$&t
  meas tran sample_an find v(xdut.xloop.outan) at=$&t
  meas tran sample_bp find v(xdut.xloop.outbp) at=$&t
  meas tran sample_bn find v(xdut.xloop.outbn) at=$&t
  let instant[k] = t
  let supply[k] = sample_vdd
  let vcm_pin[k] = sample_vcm
  let cm_a[k] = (sample_ap + sample_an) / 2
  let cm_b[k] = (sample_bp + sample_bn) / 2
  let k = k + 1
end

* Hand the samples to the post script
setplot new
let instant = tran1.instant
let supply = tran1.supply
let vcm_pin = tran1.vcm_pin
let cm_a = tran1.cm_a
let cm_b = tran1.cm_b
set wr_singlescale
set wr_vecnames
wrdata startup.txt instant supply vcm_pin cm_a cm_b
.endc
.end
