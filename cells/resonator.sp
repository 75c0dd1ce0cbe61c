* Two-path fs/4 resonator core

.subckt resonator VDD VSS INP INN VREFP VREFN VCM P1 P1B P2 P2B P1E P1EB P2E P2EB
+ SUMA SUMAB INPUTA INPUTAB MIDA MIDAB POSA POSAB NEGA NEGAB RESETA RESETAB
+ SUMB SUMBB INPUTB INPUTBB MIDB MIDBB POSB POSBB NEGB NEGBB RESETB RESETBB
+ IBA IBB OUTAP OUTAN OUTBP OUTBN

* Path A, holding in phi1 and integrating in phi2

* Amplifier
* The summing node named by its output sits on the input of the other sign, since OUTP follows INP.
* Each OTA sees its own holding phase on its P1 pins.
XOTAA VDD VSS suman sumap OUTAP OUTAN VCM IBA P1 P1B P2 P2B ota

* Integrating capacitors CF, two units a side
XCFAP1 sumap OUTAP cap_cmim w=18.2u l=18.2u
XCFAP2 sumap OUTAP cap_cmim w=18.2u l=18.2u
XCFAN1 suman OUTAN cap_cmim w=18.2u l=18.2u
XCFAN2 suman OUTAN cap_cmim w=18.2u l=18.2u

* CF reset
* 2u: clears CF in a few ns and adds only 10 fF to the summing node
XNRAP sumap RESETA OUTAP VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPRAP sumap RESETAB OUTAP VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNRAN suman RESETA OUTAN VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPRAN suman RESETAB OUTAN VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Input capacitors CI, two units a side, crossed to the opposite summing node
XCIAP1 taip baip cap_cmim w=18.2u l=18.2u
XCIAP2 taip baip cap_cmim w=18.2u l=18.2u
XCIAN1 tain bain cap_cmim w=18.2u l=18.2u
XCIAN2 tain bain cap_cmim w=18.2u l=18.2u

* CI top plates
* 5u with L of 0.5u (NMOS) and 0.3u (PMOS): 4 kOhm worst on 1 pF at ss_cold, where the longer
* channels have the lower thresholds
XNCTAP taip P1E VCM VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPCTAP taip P1EB VCM VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNCSAP taip SUMA suman VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPCSAP taip SUMAB suman VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNCTAN tain P1E VCM VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPCTAN tain P1EB VCM VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNCSAN tain SUMA sumap VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPCSAN tain SUMAB sumap VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* CI bottom plates
* 5u: 4 kOhm worst over 0.34 to 0.74 V at ss_cold
XNBIAP baip INPUTA INP VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBIAP baip INPUTAB INP VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNBMAP baip MIDA VCM VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBMAP baip MIDAB VCM VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNBPAP baip POSA VREFP VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBPAP baip POSAB VREFP VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNBNAP baip NEGA VREFN VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBNAP baip NEGAB VREFN VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNBIAN bain INPUTA INN VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBIAN bain INPUTAB INN VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNBMAN bain MIDA VCM VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBMAN bain MIDAB VCM VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNBPAN bain POSA VREFN VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBPAN bain POSAB VREFN VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNBNAN bain NEGA VREFP VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBNAN bain NEGAB VREFP VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Feedback capacitors 2CF, four units a side, each sampling the opposite output
XCDAP1 tadp badp cap_cmim w=18.2u l=18.2u
XCDAP2 tadp badp cap_cmim w=18.2u l=18.2u
XCDAP3 tadp badp cap_cmim w=18.2u l=18.2u
XCDAP4 tadp badp cap_cmim w=18.2u l=18.2u
XCDAN1 tadn badn cap_cmim w=18.2u l=18.2u
XCDAN2 tadn badn cap_cmim w=18.2u l=18.2u
XCDAN3 tadn badn cap_cmim w=18.2u l=18.2u
XCDAN4 tadn badn cap_cmim w=18.2u l=18.2u

* 2CF switches
* 10u: 2 kOhm worst on 2 pF at ss_cold, over the 0.24 to 0.84 V output range
XNDOAP badp P1 OUTAN VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDOAP badp P1B OUTAN VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNDMAP badp P2 VCM VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDMAP badp P2B VCM VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNDTAP tadp P1E VCM VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDTAP tadp P1EB VCM VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNDSAP tadp SUMA sumap VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDSAP tadp SUMAB sumap VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNDOAN badn P1 OUTAP VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDOAN badn P1B OUTAP VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNDMAN badn P2 VCM VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDMAN badn P2B VCM VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNDTAN tadn P1E VCM VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDTAN tadn P1EB VCM VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNDSAN tadn SUMA suman VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDSAN tadn SUMAB suman VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Path B, holding in phi2 and integrating in phi1

* Amplifier
XOTAB VDD VSS sumbn sumbp OUTBP OUTBN VCM IBB P2 P2B P1 P1B ota

* Integrating capacitors CF, two units a side
XCFBP1 sumbp OUTBP cap_cmim w=18.2u l=18.2u
XCFBP2 sumbp OUTBP cap_cmim w=18.2u l=18.2u
XCFBN1 sumbn OUTBN cap_cmim w=18.2u l=18.2u
XCFBN2 sumbn OUTBN cap_cmim w=18.2u l=18.2u

* CF reset
XNRBP sumbp RESETB OUTBP VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPRBP sumbp RESETBB OUTBP VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNRBN sumbn RESETB OUTBN VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPRBN sumbn RESETBB OUTBN VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Input capacitors CI, two units a side, crossed to the opposite summing node
XCIBP1 tbip bbip cap_cmim w=18.2u l=18.2u
XCIBP2 tbip bbip cap_cmim w=18.2u l=18.2u
XCIBN1 tbin bbin cap_cmim w=18.2u l=18.2u
XCIBN2 tbin bbin cap_cmim w=18.2u l=18.2u

* CI top plates
XNCTBP tbip P2E VCM VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPCTBP tbip P2EB VCM VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNCSBP tbip SUMB sumbn VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPCSBP tbip SUMBB sumbn VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNCTBN tbin P2E VCM VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPCTBN tbin P2EB VCM VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNCSBN tbin SUMB sumbp VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPCSBN tbin SUMBB sumbp VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* CI bottom plates
XNBIBP bbip INPUTB INP VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBIBP bbip INPUTBB INP VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNBMBP bbip MIDB VCM VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBMBP bbip MIDBB VCM VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNBPBP bbip POSB VREFP VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBPBP bbip POSBB VREFP VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNBNBP bbip NEGB VREFN VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBNBP bbip NEGBB VREFN VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNBIBN bbin INPUTB INN VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBIBN bbin INPUTBB INN VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNBMBN bbin MIDB VCM VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBMBN bbin MIDBB VCM VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNBPBN bbin POSB VREFN VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBPBN bbin POSBB VREFN VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XNBNBN bbin NEGB VREFP VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBNBN bbin NEGBB VREFP VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Feedback capacitors 2CF, four units a side, each sampling the opposite output
XCDBP1 tbdp bbdp cap_cmim w=18.2u l=18.2u
XCDBP2 tbdp bbdp cap_cmim w=18.2u l=18.2u
XCDBP3 tbdp bbdp cap_cmim w=18.2u l=18.2u
XCDBP4 tbdp bbdp cap_cmim w=18.2u l=18.2u
XCDBN1 tbdn bbdn cap_cmim w=18.2u l=18.2u
XCDBN2 tbdn bbdn cap_cmim w=18.2u l=18.2u
XCDBN3 tbdn bbdn cap_cmim w=18.2u l=18.2u
XCDBN4 tbdn bbdn cap_cmim w=18.2u l=18.2u

* 2CF switches
XNDOBP bbdp P2 OUTBN VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDOBP bbdp P2B OUTBN VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNDMBP bbdp P1 VCM VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDMBP bbdp P1B VCM VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNDTBP tbdp P2E VCM VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDTBP tbdp P2EB VCM VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNDSBP tbdp SUMB sumbp VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDSBP tbdp SUMBB sumbp VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNDOBN bbdn P2 OUTBP VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDOBN bbdn P2B OUTBP VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNDMBN bbdn P1 VCM VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDMBN bbdn P1B VCM VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNDTBN tbdn P2E VCM VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDTBN tbdn P2EB VCM VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNDSBN tbdn SUMB sumbn VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDSBN tbdn SUMBB sumbn VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends resonator
