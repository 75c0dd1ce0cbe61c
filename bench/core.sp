mesring resonator core, free-ringing with the loop open
.include $ROOT/cells/bias.sp
.include $ROOT/cells/comparator.sp

* Timing
* Each path's controls change 15 ns into its own holding phase, where the DAC latches capture them.
.param tck=500n tedge=1n tramp=1u tstart=1u tlaunch=15n
.param trise=2n tfall=5n tearly=3n
.param nclear=6 nring=32
.param tclear={tstart+nclear*tck+tlaunch}
.param width={tck/2-trise-tfall}

* Supply ramp through the package resistance
Vsupply supply_src 0 PWL(0 0 {tramp} {vdd})
Rsupply supply_src VDD 0.5

* Phases as the clock generator makes them: 7 ns apart, early phases falling 3 ns ahead
Vp1 p1_src 0 PULSE(0 {vdd} {tstart+trise} {tedge} {tedge} {width} {tck})
Vp2 p2_src 0 PULSE(0 {vdd} {tstart+tck/2+trise} {tedge} {tedge} {width} {tck})
Vp1e p1e_src 0 PULSE(0 {vdd} {tstart+trise} {tedge} {tedge} {width-tearly} {tck})
Vp2e p2e_src 0 PULSE(0 {vdd} {tstart+tck/2+trise} {tedge} {tedge} {width-tearly} {tck})

* Phase drivers: true phases and complements, each through the driver's resistance
Bp1 p1_drv 0 V=v(p1_src)
Bp1b p1b_drv 0 V=v(supply_src)-v(p1_src)
Bp2 p2_drv 0 V=v(p2_src)
Bp2b p2b_drv 0 V=v(supply_src)-v(p2_src)
Bp1e p1e_drv 0 V=v(p1e_src)
Bp1eb p1eb_drv 0 V=v(supply_src)-v(p1e_src)
Bp2e p2e_drv 0 V=v(p2e_src)
Bp2eb p2eb_drv 0 V=v(supply_src)-v(p2e_src)
Rp1 p1_drv P1 200
Rp1b p1b_drv P1B 200
Rp2 p2_drv P2 200
Rp2b p2b_drv P2B 200
Rp1e p1e_drv P1E 200
Rp1eb p1eb_drv P1EB 200
Rp2e p2e_drv P2E 200
Rp2eb p2eb_drv P2EB 200

* Clear and kick, as each path's latch holds them
* CLR falls during A's holding phase and is seen by B half a period later, and the kick lasts one update of each.
Vclra clra_src 0 PWL(0 1 {tclear} 1 {tclear+tedge} 0)
Vkicka kicka_src 0 PWL(0 0 {tclear} 0 {tclear+tedge} 1 {tclear+tck} 1 {tclear+tck+tedge} 0)
Vclrb clrb_src 0 PWL(0 1 {tclear+tck/2} 1 {tclear+tck/2+tedge} 0)
Vkickb kickb_src 0 PWL(0 0 {tclear+tck/2} 0 {tclear+tck/2+tedge} 1 {tclear+3*tck/2} 1 {tclear+3*tck/2+tedge} 0)

* Path A selects with the loop open: holds in phi1, integrates in phi2
Bsuma suma_drv 0 V=v(p2e_src)*(1-v(clra_src))
Bmida mida_drv 0 V=v(p1_src)+v(p2_src)*(1-v(kicka_src))
Bposa posa_drv 0 V=v(p2_src)*v(kicka_src)
Breseta reseta_drv 0 V=v(supply_src)*v(clra_src)

* Path B selects with the loop open: holds in phi2, integrates in phi1
Bsumb sumb_drv 0 V=v(p1e_src)*(1-v(clrb_src))
Bmidb midb_drv 0 V=v(p2_src)+v(p1_src)*(1-v(kickb_src))
Bposb posb_drv 0 V=v(p1_src)*v(kickb_src)
Bresetb resetb_drv 0 V=v(supply_src)*v(clrb_src)

* Select drivers, each with its complement, through 1 kOhm and 15 fF of route
.subckt select_pair drive VDD OUT OUTB
Btrue true 0 V=v(drive)
Bcomplement complement 0 V=v(VDD)-v(drive)
Rtrue true OUT 1k
Rcomplement complement OUTB 1k
Ctrue OUT 0 15f
Ccomplement OUTB 0 15f
.ends select_pair
Vlow low 0 0
Xsa suma_drv supply_src SUMA SUMAB select_pair
Xma mida_drv supply_src MIDA MIDAB select_pair
Xpa posa_drv supply_src POSA POSAB select_pair
Xia low supply_src INPUTA INPUTAB select_pair
Xna low supply_src NEGA NEGAB select_pair
Xra reseta_drv supply_src RESETA RESETAB select_pair
Xsb sumb_drv supply_src SUMB SUMBB select_pair
Xmb midb_drv supply_src MIDB MIDBB select_pair
Xpb posb_drv supply_src POSB POSBB select_pair
Xib low supply_src INPUTB INPUTBB select_pair
Xnb low supply_src NEGB NEGBB select_pair
Xrb resetb_drv supply_src RESETB RESETBB select_pair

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

* Input held at VCM through the source resistance
Vin in_src 0 {vcm}
Rinp in_src INP 200
Rinn in_src INN 200

* Bias: 10 uA drawn out of IBIAS, ramped with the supply
Ibias IBIAS 0 PWL(0 0 {tramp} 10u)
Rbias IBIAS 0 100meg
Xbias VDD 0 IBIAS IBA IBB bias

* Device under test
XDUT VDD 0 INP INN VREFP VREFN VCM P1 P1B P2 P2B P1E P1EB P2E P2EB
+ SUMA SUMAB INPUTA INPUTAB MIDA MIDAB POSA POSAB NEGA NEGAB RESETA RESETAB
+ SUMB SUMBB INPUTB INPUTBB MIDB MIDBB POSB POSBB NEGB NEGBB RESETB RESETBB
+ IBA IBB OUTAP OUTAN OUTBP OUTBN resonator

* Next stage: each path's comparator, strobed while its path holds
* A strobe rises 1 ns after its path's early phase falls and falls when that phase rises again.
Vsta sta_src 0 PULSE(0 {vdd} {tstart+tck/2+trise+2*tedge+width-tearly+1n} {tedge} {tedge} {tck/2+tearly-1n-2*tedge} {tck})
Vstb stb_src 0 PULSE(0 {vdd} {tstart+trise+2*tedge+width-tearly+1n} {tedge} {tedge} {tck/2+tearly-1n-2*tedge} {tck})
Rsta sta_src STA 200
Rstb stb_src STB 200
Xcompa VDD 0 OUTAP OUTAN STA DA DAB comparator
Xcompb VDD 0 OUTBP OUTBN STB DB DBB comparator
Cda DA 0 10f
Cdab DAB 0 10f
Cdb DB 0 10f
Cdbb DBB 0 10f

.options method=gear reltol=1e-4
.csparam tstart_c={tstart}
.csparam tck_c={tck}
.csparam tclear_c={tclear}
.csparam nclear_c={nclear}
.csparam nring_c={nring}
.save v(outap) v(outan) v(outbp) v(outbn)
.tran 1n {tclear+(nring+2)*tck}

.control
set num_threads=1
run
rusage time

* Stop when the transient ended early
let tend = tclear_c + (nring_c + 2) * tck_c
let reached = tran1.time[length(tran1.time) - 1]
if reached < tend - 1n
  echo "core: the transient stopped at $&reached s"
  quit 1
end

* Sample each path at the end of its integration and of the holding phase after it
* Path A integrates in phi2 and path B in phi1, so B's kicked update comes half a period after A's.
let count = nring_c
let ring_a = vector(count)
let ring_b = vector(count)
let hold_a = vector(count)
let hold_b = vector(count)
let missing = 0
let k = 0
while k < count
  let end_a = tstart_c + (nclear_c + k + 0.5) * tck_c + 242n
  let end_b = tstart_c + (nclear_c + k + 1) * tck_c + 242n
  foreach path a b
    let phase = 0
    while phase < 2
      let t = end_{$path} + phase * tck_c / 2
      let vp = 1e3
      let vn = 1e3
      meas tran vp find v(out{$path}p) at=$&t
      meas tran vn find v(out{$path}n) at=$&t
      if vp > 10 or vn > 10
        let missing = missing + 1
      end
      if phase = 0
        let ring_{$path}[k] = vp - vn
      else
        let hold_{$path}[k] = vp - vn
      end
      let phase = phase + 1
    end
  end
  let k = k + 1
end
if missing > 0
  echo "core: $&missing samples were not found"
  quit 1
end

* Hand the samples to the post script
setplot new
foreach name ring_a ring_b hold_a hold_b
  let $name = tran1.$name
end
set wr_singlescale
set wr_vecnames
wrdata core.txt ring_a ring_b hold_a hold_b
.endc
.end
