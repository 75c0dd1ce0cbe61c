comparator delay and offset

.options method=gear reltol=1e-4
.param tstart=1.5u tstrobe=40n tramp=2.4u vos=0 phase=0
.csparam vddc={vdd}

* Supply ramp
Vsupply supply_src 0 PWL(0 0 1u {vdd})
Rsupply supply_src VDD 0.5
* The block's share of the supply decoupling. Without it the run stopped at a strobe edge at ff, 85 C,
* 1.32 V with slow passives, with the whole strobe current through the source's 0.5 Ohm.
Cdecouple VDD 0 20p

* Strobe with 19 ns of evaluation
Vclk clk_src 0 PULSE(0 {vdd} {tstart} 1n 1n 19n {tstrobe})
Rclk clk_src CLK 50

* Differential input
* In the first run the input ramps up and back down across +/-15 mV, 0.5 mV a strobe, so the two trip
* points give the offset and the memory of the last decision. The second run gives strobes 1 to 3 the
* offset plus -1 mV, +1 mV and -1 mV.
Vramp ramp 0 PWL(0 -15m {tstart+160n} -15m {tstart+160n+tramp} 15m {tstart+200n+tramp} 15m
+ {tstart+200n+2*tramp} -15m)
Vstep step 0 PWL(0 {vos-1m} {tstart+65n} {vos-1m} {tstart+66n} {vos+1m} {tstart+105n} {vos+1m}
+ {tstart+106n} {vos-1m})
Rramp ramp 0 1meg
Rstep step 0 1meg
Binp inp_src 0 V={vcm}+({phase}*V(step)+(1-{phase})*V(ramp))/2
Binn inn_src 0 V={vcm}-({phase}*V(step)+(1-{phase})*V(ramp))/2
Rinp inp_src INP 200
Rinn inn_src INN 200

* Device and its loads in the loop
* Q carries the route to the DAC, the DAC latch, the output buffer and the sequencer's decision
* flip-flop, and QB carries nothing. The DAC latch is held transparent.
XDUT VDD 0 INP INN CLK Q QB comparator
XWQ Q 0 cparasitic c=30f
XLOAD VDD 0 Q VDD 0 0 0 0 0 0 sum sumb input inputb mid midb pos posb neg negb
+ reset resetb dac
XOUT dout Q VDD 0 sg13g2_buf_2
Cdout dout 0 20f
XFLOP flop 0 Q VDD VDD 0 sg13g2_dfrbpq_1

.control
set num_threads=1
save v(CLK) v(Q) v(QB)
let half = vddc/2

* Find the trip point on each ramp
tran 0.5n 6.6u
meas tran tup when v(Q)=$&half rise=1 td=1.65u
meas tran tdown when v(QB)=$&half rise=1 td=4.1u
let trip_up = -15m + 30m*(tup - 1.66u)/2.4u
let trip_down = 15m - 30m*(tdown - 4.1u)/2.4u
let offset = (trip_up + trip_down)/2
let offset_mv = offset*1e3
let memory_mv = (trip_up - trip_down)*1e3
let found_trips = (tup gt 1.66u) & (tdown gt 4.1u)

* Measure the delay for each sign at 1 mV beyond the offset
alterparam vos = $&offset
alterparam phase = 1
reset
tran 0.5n 1.7u
meas tran dpos trig v(CLK) val=$&half rise=3 targ v(Q) val=$&half rise=1 td=1.58u
meas tran dneg trig v(CLK) val=$&half rise=4 targ v(QB) val=$&half rise=1 td=1.62u

* Print the figures only when every measure found its event
if tran1.found_trips & dpos > 0 & dpos < 20n & dneg > 0 & dneg < 20n
  let delay_pos_ns = dpos*1e9
  let delay_neg_ns = dneg*1e9
  let delay_ns = max(delay_pos_ns, delay_neg_ns)
  echo "delay_pos_ns = $&delay_pos_ns"
  echo "delay_neg_ns = $&delay_neg_ns"
  echo "delay_ns = $&delay_ns"
  echo "offset_mv = $&tran1.offset_mv"
  echo "memory_mv = $&tran1.memory_mv"
else
  echo "comparator: a delay or trip measure found no event"
end
rusage time
.endc
.end
