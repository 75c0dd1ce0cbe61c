clockgen timing and supply current

.param vh={vdd/2}

* supply ramp
Vsup vsup 0 PWL(0 0 200n {vdd})
Rsup vsup vdd 0.5

* two-phase clock, 1 ns edges through 50 ohm
* The gap between the phases is 5 ns in the first period, then 0, 5 and 10 ns. The clock stops after 2300 ns.
Vck1 ck1s 0 PWL(0 0 304.5n 0 305.5n {vdd} 549.5n {vdd} 550.5n 0
+ 799.5n 0 800.5n {vdd} 1049.5n {vdd} 1050.5n 0
+ 1304.5n 0 1305.5n {vdd} 1549.5n {vdd} 1550.5n 0
+ 1809.5n 0 1810.5n {vdd} 2049.5n {vdd} 2050.5n 0)
Vck2 ck2s 0 PWL(0 0 554.5n 0 555.5n {vdd} 799.5n {vdd} 800.5n 0
+ 1049.5n 0 1050.5n {vdd} 1299.5n {vdd} 1300.5n 0
+ 1554.5n 0 1555.5n {vdd} 1799.5n {vdd} 1800.5n 0
+ 2059.5n 0 2060.5n {vdd} 2299.5n {vdd} 2300.5n 0)
Rck1 ck1s ck1 50
Rck2 ck2s ck2 50

Xcg vdd 0 ck1 ck2 p1 p1b p2 p2b p1e p1eb p2e p2eb sta stb clockgen

* loop loads on the phase lines
* Each line carries copies of the devices that it drives in the loop, with the switch channels on VCM,
* and 50 fF of route across the core. The DAC and sequencer inputs are counted as inv_1-sized gates.
Xl1 p1 vcm vdd 0 true_load
Xl2 p1b vcm vdd 0 complement_load
Xl3 p2 vcm vdd 0 true_load
Xl4 p2b vcm vdd 0 complement_load
Xl5 p1e vcm vdd 0 early_load
Xl6 p1eb vcm vdd 0 early_complement_load
Xl7 p2e vcm vdd 0 early_load
Xl8 p2eb vcm vdd 0 early_complement_load

* comparator clock devices on each strobe
Xl9 sta vdd 0 strobe_load
Xl10 stb vdd 0 strobe_load

* common mode for the switch channels
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 10
Cvcm vcm 0 100p

* one logic input, an inv_1 with 2 fF on its output
.subckt logic_input A VDD VSS
XN y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XP y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XW y VSS cparasitic c=2f
.ends logic_input

* P1 or P2
* The P1 line's inputs are path A's hold pins, path B's integrate pins and the sequencer's clock.
* The P2 line takes the same count, so that both phases see the larger of the two loads.
.subckt true_load LINE VCM VDD VSS

* 2CF switches
XS1 VCM LINE VCM VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS2 VCM LINE VCM VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS3 VCM LINE VCM VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS4 VCM LINE VCM VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* level-shift refresh switches of both OTAs
XR1 VCM LINE VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XR2 VCM LINE VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XR3 VCM LINE VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XR4 VCM LINE VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XR5 VCM LINE VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XR6 VCM LINE VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XR7 VCM LINE VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XR8 VCM LINE VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* common-mode refresh switches of both OTAs
XC1 VCM LINE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC2 VCM LINE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC3 VCM LINE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC4 VCM LINE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC5 VCM LINE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC6 VCM LINE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC7 VCM LINE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC8 VCM LINE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC9 VCM LINE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC10 VCM LINE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC11 VCM LINE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC12 VCM LINE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC13 VCM LINE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC14 VCM LINE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC15 VCM LINE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC16 VCM LINE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DAC latch and gate inputs, two hold and three integrate
XD1 LINE VDD VSS logic_input
XD2 LINE VDD VSS logic_input
XD3 LINE VDD VSS logic_input
XD4 LINE VDD VSS logic_input
XD5 LINE VDD VSS logic_input

* sequencer flip-flops and clock gate on P1, or its three latches on P2
XQ1 LINE VDD VSS logic_input
XQ2 LINE VDD VSS logic_input
XQ3 LINE VDD VSS logic_input
XQ4 LINE VDD VSS logic_input

* route
XW LINE VSS cparasitic c=50f
.ends true_load

* P1B or P2B
.subckt complement_load LINE VCM VDD VSS

* 2CF switches
XS1 VCM LINE VCM VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS2 VCM LINE VCM VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS3 VCM LINE VCM VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS4 VCM LINE VCM VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* level-shift refresh switches of both OTAs
XR1 VCM LINE VCM VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XR2 VCM LINE VCM VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XR3 VCM LINE VCM VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XR4 VCM LINE VCM VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XR5 VCM LINE VCM VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XR6 VCM LINE VCM VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XR7 VCM LINE VCM VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XR8 VCM LINE VCM VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* common-mode refresh switches of both OTAs
XC1 VCM LINE VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC2 VCM LINE VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC3 VCM LINE VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC4 VCM LINE VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC5 VCM LINE VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC6 VCM LINE VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC7 VCM LINE VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC8 VCM LINE VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC9 VCM LINE VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC10 VCM LINE VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC11 VCM LINE VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC12 VCM LINE VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC13 VCM LINE VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC14 VCM LINE VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC15 VCM LINE VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC16 VCM LINE VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DAC latch and INPUT gate inputs of the holding path
XD1 LINE VDD VSS logic_input
XD2 LINE VDD VSS logic_input

* route
XW LINE VSS cparasitic c=50f
.ends complement_load

* P1E or P2E
.subckt early_load LINE VCM VDD VSS

* CI top-plate switches
XT1 VCM LINE VCM VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XT2 VCM LINE VCM VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* 2CF top-plate switches
XS1 VCM LINE VCM VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS2 VCM LINE VCM VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* DAC summing-node gate
XD1 LINE VDD VSS logic_input

* route
XW LINE VSS cparasitic c=50f
.ends early_load

* P1EB or P2EB
.subckt early_complement_load LINE VCM VDD VSS

* CI top-plate switches
XT1 VCM LINE VCM VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XT2 VCM LINE VCM VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* 2CF top-plate switches
XS1 VCM LINE VCM VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS2 VCM LINE VCM VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* route
XW LINE VSS cparasitic c=50f
.ends early_complement_load

* STA or STB
.subckt strobe_load LINE VDD VSS
XT VSS LINE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP1 VDD LINE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 VDD LINE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3 VDD LINE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4 VDD LINE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends strobe_load

.options method=gear reltol=1e-4
.tran 0.1n 2700n

.csparam vddc={vdd}

.control
set num_threads=1
save ck1 ck2 p1 p1b p2 p2b p1e p1eb p2e p2eb sta stb vsup#branch
run
let vh = vddc/2
let vlo = 0.1*vddc
let vhi = 0.9*vddc
let failures = 0

* measure each CK gap
* Period starts are 800, 1300 and 1800 ns, for gaps of 0, 5 and 10 ns.
let nov_min = 1e9
let nov_max = 0
let early_min = 1e9
let early_max = 0
let skew_max = 0
compose starts values 800n 1300n 1800n
compose gaps values 0 5 10
let k = 0
while k < 3
  let s = starts[k]
  let sm = s - 10n
  let sh = s + 150n
  let g = gaps[k]

  * find the edges of this period
  let t_p2f_prev = -1
  let t_p1r = -1
  let t_ck1f = -1
  let t_p1ef = -1
  let t_p1f = -1
  let t_p2r = -1
  let t_ck2f = -1
  let t_p2ef = -1
  let t_p2f = -1
  meas tran t_p2f_prev when v(p2)=vh fall=1 td=$&sm
  meas tran t_p1r when v(p1)=vh rise=1 td=$&sm
  meas tran t_ck1f when v(ck1)=vh fall=1 td=$&sh
  meas tran t_p1ef when v(p1e)=vh fall=1 td=$&sh
  meas tran t_p1f when v(p1)=vh fall=1 td=$&sh
  meas tran t_p2r when v(p2)=vh rise=1 td=$&sh
  let sl = t_p2r + 150n
  meas tran t_ck2f when v(ck2)=vh fall=1 td=$&sl
  meas tran t_p2ef when v(p2e)=vh fall=1 td=$&sl
  meas tran t_p2f when v(p2)=vh fall=1 td=$&sl
  if t_p2f_prev < 0 or t_p1r < 0 or t_ck1f < 0 or t_p1ef < 0 or t_p1f < 0
    let failures = failures + 1
  end
  if t_p2r < 0 or t_ck2f < 0 or t_p2ef < 0 or t_p2f < 0
    let failures = failures + 1
  end

  * derive the gaps, leads and skew
  let nov21 = (t_p1r - t_p2f_prev)*1e9
  let nov12 = (t_p2r - t_p1f)*1e9
  let early1 = (t_p1f - t_p1ef)*1e9
  let early2 = (t_p2f - t_p2ef)*1e9
  let skew = ((t_p2ef - t_ck2f) - (t_p1ef - t_ck1f))*1e12
  echo "gap $&g ns: nonoverlap $&nov12 and $&nov21 ns, early $&early1 and $&early2 ns, skew $&skew ps"
  foreach name nov12 nov21
    if $name < nov_min
      let nov_min = $name
    end
    if $name > nov_max
      let nov_max = $name
    end
  end
  foreach name early1 early2
    if $name < early_min
      let early_min = $name
    end
    if $name > early_max
      let early_max = $name
    end
  end
  if abs(skew) > skew_max
    let skew_max = floor(abs(skew)*10 + 0.5)/10
  end
  let k = k + 1
end

* measure the edges of every phase line
let edge_max = 0
let t_a = -1
let t_b = -1
foreach node p1 p1b p2 p2b p1e p1eb p2e p2eb
  meas tran t_a trig v($node) val=vlo rise=1 td=1300n targ v($node) val=vhi rise=1 td=1300n
  meas tran t_b trig v($node) val=vhi fall=1 td=1300n targ v($node) val=vlo fall=1 td=1300n
  if t_a < 0 or t_b < 0
    let failures = failures + 1
  end
  if t_a*1e9 > edge_max
    let edge_max = t_a*1e9
  end
  if t_b*1e9 > edge_max
    let edge_max = t_b*1e9
  end
  let t_a = -1
  let t_b = -1
end

* measure each complement against its true phase
* A transmission gate is fully off only when both lines have crossed, so the worst lag is printed.
set trues = ( p1 p1e p2 p2e )
set comps = ( p1b p1eb p2b p2eb )
let comp_max = 0
let k = 1
while k <= 4
  set true = $trues[$&k]
  set comp = $comps[$&k]
  let t_a = -1
  let t_b = -1
  let t_c = -1
  let t_d = -1
  meas tran t_a when v($true)=vh rise=1 td=1300n
  meas tran t_b when v($comp)=vh fall=1 td=1300n
  meas tran t_c when v($true)=vh fall=1 td=1300n
  meas tran t_d when v($comp)=vh rise=1 td=1300n
  if t_a < 0 or t_b < 0 or t_c < 0 or t_d < 0
    let failures = failures + 1
  end
  let lag_on = abs(t_b - t_a)*1e12
  let lag_off = abs(t_d - t_c)*1e12
  if lag_on > comp_max
    let comp_max = lag_on
  end
  if lag_off > comp_max
    let comp_max = lag_off
  end
  let k = k + 1
end

* measure the strobe delays and check the strobes fall with the phases
let t_a = -1
let t_b = -1
let t_c = -1
let t_d = -1
meas tran t_a when v(p2e)=vh fall=1 td=1300n
meas tran t_b when v(sta)=vh rise=1 td=1300n
meas tran t_c when v(p1e)=vh fall=1 td=1300n
meas tran t_d when v(stb)=vh rise=1 td=1300n
if t_a < 0 or t_b < 0 or t_c < 0 or t_d < 0
  let failures = failures + 1
end
let strobe_a = (t_b - t_a)*1e9
let strobe_b = (t_d - t_c)*1e9
let t_a = -1
let t_b = -1
let t_c = -1
let t_d = -1
meas tran t_a when v(p2e)=vh rise=1 td=1300n
meas tran t_b when v(sta)=vh fall=1 td=1300n
meas tran t_c when v(p1e)=vh rise=1 td=1300n
meas tran t_d when v(stb)=vh fall=1 td=1300n
if t_a < 0 or t_b < 0 or t_c < 0 or t_d < 0
  let failures = failures + 1
end
let release_a = (t_b - t_a)*1e9
let release_b = (t_d - t_c)*1e9
echo "strobe A rises $&strobe_a ns after P2E falls and falls $&release_a ns after P2E rises"
echo "strobe B rises $&strobe_b ns after P1E falls and falls $&release_b ns after P1E rises"
let strobe_max = strobe_a
if strobe_b > strobe_max
  let strobe_max = strobe_b
end

* measure supply current, running and stopped
let i_run = 1
let i_idle = 1
meas tran i_run avg vsup#branch from=800n to=1300n
meas tran i_idle avg vsup#branch from=2500n to=2700n
if i_run > 0 or i_idle > 0
  let failures = failures + 1
end
let active_ua = -i_run*1e6
let idle_ua = -i_idle*1e6

* print the figures
echo "measure_failures = $&failures"
if failures = 0
  echo "nonoverlap_ns = $&nov_min"
  echo "nonoverlap_max_ns = $&nov_max"
  echo "early_ns = $&early_min"
  echo "early_max_ns = $&early_max"
  echo "skew_ps = $&skew_max"
  echo "edge_ns = $&edge_max"
  echo "complement_lag_ps = $&comp_max"
  echo "strobe_delay_ns = $&strobe_max"
  echo "active_ua = $&active_ua"
  echo "idle_ua = $&idle_ua"
end
rusage time
.endc

.end
