* mesring bench stimulus

* Timing
* The including deck sets the supply ramp's length, tramp.
.param tck=500n tgap=5n tedge=1n tstart=1u
.param tone_freq=1.00390625meg

* Supply ramp through the package resistance
* A point every hundredth of the ramp keeps the step short while the blocks turn on. With a 5 ns step
* limit and a plain ramp, the modulator bench stopped with 'Timestep too small' 0.59 us into the ramp at
* ss_cold.
Vsupply supply_src 0 PWL(0 0
+ {1*tramp/100} {1*vdd/100} {2*tramp/100} {2*vdd/100} {3*tramp/100} {3*vdd/100} {4*tramp/100} {4*vdd/100} {5*tramp/100} {5*vdd/100} {6*tramp/100} {6*vdd/100} {7*tramp/100} {7*vdd/100} {8*tramp/100} {8*vdd/100} {9*tramp/100} {9*vdd/100} {10*tramp/100} {10*vdd/100}
+ {11*tramp/100} {11*vdd/100} {12*tramp/100} {12*vdd/100} {13*tramp/100} {13*vdd/100} {14*tramp/100} {14*vdd/100} {15*tramp/100} {15*vdd/100} {16*tramp/100} {16*vdd/100} {17*tramp/100} {17*vdd/100} {18*tramp/100} {18*vdd/100} {19*tramp/100} {19*vdd/100} {20*tramp/100} {20*vdd/100}
+ {21*tramp/100} {21*vdd/100} {22*tramp/100} {22*vdd/100} {23*tramp/100} {23*vdd/100} {24*tramp/100} {24*vdd/100} {25*tramp/100} {25*vdd/100} {26*tramp/100} {26*vdd/100} {27*tramp/100} {27*vdd/100} {28*tramp/100} {28*vdd/100} {29*tramp/100} {29*vdd/100} {30*tramp/100} {30*vdd/100}
+ {31*tramp/100} {31*vdd/100} {32*tramp/100} {32*vdd/100} {33*tramp/100} {33*vdd/100} {34*tramp/100} {34*vdd/100} {35*tramp/100} {35*vdd/100} {36*tramp/100} {36*vdd/100} {37*tramp/100} {37*vdd/100} {38*tramp/100} {38*vdd/100} {39*tramp/100} {39*vdd/100} {40*tramp/100} {40*vdd/100}
+ {41*tramp/100} {41*vdd/100} {42*tramp/100} {42*vdd/100} {43*tramp/100} {43*vdd/100} {44*tramp/100} {44*vdd/100} {45*tramp/100} {45*vdd/100} {46*tramp/100} {46*vdd/100} {47*tramp/100} {47*vdd/100} {48*tramp/100} {48*vdd/100} {49*tramp/100} {49*vdd/100} {50*tramp/100} {50*vdd/100}
+ {51*tramp/100} {51*vdd/100} {52*tramp/100} {52*vdd/100} {53*tramp/100} {53*vdd/100} {54*tramp/100} {54*vdd/100} {55*tramp/100} {55*vdd/100} {56*tramp/100} {56*vdd/100} {57*tramp/100} {57*vdd/100} {58*tramp/100} {58*vdd/100} {59*tramp/100} {59*vdd/100} {60*tramp/100} {60*vdd/100}
+ {61*tramp/100} {61*vdd/100} {62*tramp/100} {62*vdd/100} {63*tramp/100} {63*vdd/100} {64*tramp/100} {64*vdd/100} {65*tramp/100} {65*vdd/100} {66*tramp/100} {66*vdd/100} {67*tramp/100} {67*vdd/100} {68*tramp/100} {68*vdd/100} {69*tramp/100} {69*vdd/100} {70*tramp/100} {70*vdd/100}
+ {71*tramp/100} {71*vdd/100} {72*tramp/100} {72*vdd/100} {73*tramp/100} {73*vdd/100} {74*tramp/100} {74*vdd/100} {75*tramp/100} {75*vdd/100} {76*tramp/100} {76*vdd/100} {77*tramp/100} {77*vdd/100} {78*tramp/100} {78*vdd/100} {79*tramp/100} {79*vdd/100} {80*tramp/100} {80*vdd/100}
+ {81*tramp/100} {81*vdd/100} {82*tramp/100} {82*vdd/100} {83*tramp/100} {83*vdd/100} {84*tramp/100} {84*vdd/100} {85*tramp/100} {85*vdd/100} {86*tramp/100} {86*vdd/100} {87*tramp/100} {87*vdd/100} {88*tramp/100} {88*vdd/100} {89*tramp/100} {89*vdd/100} {90*tramp/100} {90*vdd/100}
+ {91*tramp/100} {91*vdd/100} {92*tramp/100} {92*vdd/100} {93*tramp/100} {93*vdd/100} {94*tramp/100} {94*vdd/100} {95*tramp/100} {95*vdd/100} {96*tramp/100} {96*vdd/100} {97*tramp/100} {97*vdd/100} {98*tramp/100} {98*vdd/100} {99*tramp/100} {99*vdd/100} {100*tramp/100} {100*vdd/100})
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
