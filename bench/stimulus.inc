* mesring bench stimulus

* Timing
.param tck=500n tgap=5n tedge=1n tramp=1u tstart=1u
.param tone_freq=1.00390625meg

* Supply ramp through the package resistance
Vsupply supply_src 0 PWL(0 0 {tramp} {vdd})
Rsupply supply_src VDD 0.5

* Two-phase clock with real edges
.include clocks.inc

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

* Differential tone through the source resistance
Vinp inp_src 0 SIN({vcm} {tone_amp/2} {tone_freq} 0 0 {tone_phase})
Rinp inp_src INP 200
Vinn inn_src 0 SIN({vcm} {tone_amp/2} {tone_freq} 0 0 {tone_phase+180})
Rinn inn_src INN 200

* Reset and test mode
Vrst rst_src 0 PWL(0 0 {tstart+100n} 0 {tstart+100n+tedge} {vdd})
Rrst rst_src RST_N 1k
Vtest test_src 0 PWL(0 0 {test_rise} 0 {test_rise+tedge} {vdd})
Rtest test_src TEST 1k
