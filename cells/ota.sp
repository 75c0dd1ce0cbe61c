* Fully differential Miller OTA

* The common-mode sense is a subcircuit of its own, so that the OTA testbench can open every
* loop at the amplifier's outputs with the sense on the load side. The two are always used together.
.subckt ota VDD VSS INP INN OUTP OUTN VCM IB P1 P1B P2 P2B
Xamplifier VDD VSS INP INN OUTP OUTN VCM IB P1 P1B P2 P2B ctrl ota_core
Xsense VDD VSS OUTP OUTN VCM ctrl P1 P1B P2 P2B ota_sense
.ends ota

.subckt ota_core VDD VSS INP INN OUTP OUTN VCM IB P1 P1B P2 P2B ctrl

* bias from IB
* 5 fingers of 1u/2u: 0.5 uA for each um of width in every mirror below
XMB0 IB IB VSS VSS sg13_lv_nmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
* 18 fingers of 2u/2u: 18 uA for the pair
XMT tail IB VSS VSS sg13_lv_nmos w=36u l=2u ng=18 as=7.44p ad=6.84p ps=47.44u pd=42.84u
* 6 fingers of 2u/2u: 6 uA for the common-mode pair, a third of the pair's
XMCT ctail IB VSS VSS sg13_lv_nmos w=12u l=2u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
* 2 fingers: 1 uA into the PMOS bias diode
XMSB pbias IB VSS VSS sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* 1 finger: 0.5 uA for the PMOS cascode gate
XMSC vcp IB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 3 fingers: 1.5 uA into the PMOS output replica
XMSR vph IB VSS VSS sg13_lv_nmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
* 2 fingers of 2u/2u: PMOS diode at 1 uA
XMPB pbias pbias VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 1 finger: 0.5 uA into the NMOS cascode gate, returned through the tail replica
XMPC vcn pbias VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 3 fingers: 1.5 uA into the NMOS output replica
XMPR vnl pbias VDD VDD sg13_lv_pmos w=6u l=2u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u

* cascode gates
* 0.5u/0.3u over a 4u-long triode device: gate sits about 0.13 V of drain-source above the tail
* replica. The stack rests on a replica of the pair and not on the tail itself: a cascode gate
* that follows the tail lets the pair's drains follow the summing nodes' common mode, which
* bootstraps the compensation capacitors for common mode and costs 40 degrees of margin.
XMCN vcn vcn qcn VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCR qcn vcn rtail VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 2.7u/0.5u at 0.5 uA: the pair's current density, gate on VCM
XMRE VDD VCM rtail VSS sg13_lv_nmos w=2.7u l=0.5u ng=1 as=0.92p ad=0.92p ps=6.08u pd=6.08u
* 2 fingers: 0.5 uA for the replica and 0.5 uA returned from the cascode bias
XMRT rtail IB VSS VSS sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* 0.3u/3u: strong inversion, leaves about 0.2 V across the PMOS loads
XMCP vcp vcp VDD VDD sg13_lv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output stage replicas
* one finger of the output PMOS: sets the quiescent current through the level shift
XMRP vph vph VDD VDD sg13_lv_pmos w=5u l=0.25u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* one finger of the output NMOS
XMRN vnl vnl VSS VSS sg13_lv_nmos w=2.5u l=0.25u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* input stage
* 16u/0.5u: gm/Id near 24 at 9 uA, gm 0.23 mS for a GBW near 30 MHz
XM1P xp INP tail VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM1N xn INN tail VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* 8u/0.3u: low Vgs keeps the pair out of triode at ss_cold
XM2P v1p vcn xp VSS sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM2N v1n vcn xn VSS sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 10u/0.3u: low Vsg leaves room for the output PMOS gate
XM3P v1p vcp yp VDD sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM3N v1n vcp yn VDD sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* 9 fingers of 1u/0.5u: mirror 3:1 of the common-mode diode
* Short gates keep the pole at pd well above the common-mode crossing.
XM4P yp pd VDD VDD sg13_lv_pmos w=9u l=0.5u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u
XM4N yn pd VDD VDD sg13_lv_pmos w=9u l=0.5u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u

* common-mode error amplifier
* 2 fingers of 6u/0.5u: 3 uA each side, compares the sensed output common mode with VCM
XMC1 pd ctrl ctail VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMC2 pr VCM ctail VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* 3 fingers of 1u/0.5u: a third of the stage-1 loads, at their current density
XMD1 pd pd VDD VDD sg13_lv_pmos w=3u l=0.5u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
XMD2 pr pr VDD VDD sg13_lv_pmos w=3u l=0.5u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u

* class-AB output stage
* 40u/0.25u, 8 fingers: about 17 uA quiescent, gm near 0.4 mS
XM5P OUTP v1p VDD VDD sg13_lv_pmos w=40u l=0.25u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* 20u/0.25u, 8 fingers: same current, gm near 0.45 mS
XM6P OUTP ngp VSS VSS sg13_lv_nmos w=20u l=0.25u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
XM5N OUTN v1n VDD VDD sg13_lv_pmos w=40u l=0.25u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XM6N OUTN ngn VSS VSS sg13_lv_nmos w=20u l=0.25u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u

* compensation through the cascode sources
* 1.2 pF into the cascode source: no right-half-plane zero. Sized with the pair's current, so
* that the GBW stays near 30 MHz while the output poles move up against it. With 0.4 pF and 6 uA
* the drawn core's inner wiring cost 20 degrees with CF shorted.
XCCP xp OUTP cap_cmim w=28.2u l=28.2u
XCCN xn OUTN cap_cmim w=28.2u l=28.2u

* level shift to the NMOS output gates
* 0.6 pF: the NMOS gate floats on this capacitor, and its own gate-drain capacitance feeds the
* output swing back onto it. At 0.2 pF that cancelled most of the first stage's signal there, and
* the gain that the resonator saw fell to 65 dB at ff_hot while the .ac bench read 71 dB.
XCBP ngp v1p cap_cmim w=20u l=20u
XCBN ngn v1n cap_cmim w=20u l=20u

* level shift refresh, side p
* 120 fF refresh, one bank per phase: a fifth of the level shift, which then settles with a time
* constant of about three periods
XCR1P r1ap r1bp cap_cmim w=8.9u l=8.9u
* 1.5u/0.13u switches: 120 fF settles in under 10 ns at ss_cold
XSR1AP r1ap P1B vph VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSR1BP r1bp P1 vnl VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSR1CP r1ap P2B v1p VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSR1DP r1bp P2 ngp VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCR2P r2ap r2bp cap_cmim w=8.9u l=8.9u
XSR2AP r2ap P2B vph VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSR2BP r2bp P2 vnl VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSR2CP r2ap P1B v1p VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSR2DP r2bp P1 ngp VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* level shift refresh, side n
XCR1N r1an r1bn cap_cmim w=8.9u l=8.9u
XSR1AN r1an P1B vph VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSR1BN r1bn P1 vnl VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSR1CN r1an P2B v1n VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSR1DN r1bn P2 ngn VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCR2N r2an r2bn cap_cmim w=8.9u l=8.9u
XSR2AN r2an P2B vph VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSR2BN r2bn P2 vnl VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSR2CN r2an P1B v1n VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSR2DN r2bn P1 ngn VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends ota_core

.subckt ota_sense VDD VSS OUTP OUTN VCM ctrl P1 P1B P2 P2B

* sense capacitors
XCSP ctrl OUTP cap_cmim w=8.1u l=8.1u
XCSN ctrl OUTN cap_cmim w=8.1u l=8.1u

* common-mode refresh, bank 1
* 50 fF refresh, one bank per phase
XCS1P s1cp s1op cap_cmim w=5.7u l=5.7u
XCS1N s1cn s1on cap_cmim w=5.7u l=5.7u
* 0.5u/0.13u transmission gates: 50 fF settles in under 10 ns at ss_cold
XT1AP s1op P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1BP s1op P1B VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1CP s1cp P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1DP s1cp P1B VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1EP s1op P2 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1FP s1op P2B OUTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1GP s1cp P2 ctrl VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1HP s1cp P2B ctrl VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1AN s1on P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1BN s1on P1B VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1CN s1cn P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1DN s1cn P1B VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1EN s1on P2 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1FN s1on P2B OUTN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1GN s1cn P2 ctrl VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT1HN s1cn P2B ctrl VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* common-mode refresh, bank 2
XCS2P s2cp s2op cap_cmim w=5.7u l=5.7u
XCS2N s2cn s2on cap_cmim w=5.7u l=5.7u
XT2AP s2op P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2BP s2op P2B VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2CP s2cp P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2DP s2cp P2B VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2EP s2op P1 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2FP s2op P1B OUTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2GP s2cp P1 ctrl VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2HP s2cp P1B ctrl VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2AN s2on P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2BN s2on P2B VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2CN s2cn P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2DN s2cn P2B VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2EN s2on P1 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2FN s2on P1B OUTN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2GN s2cn P1 ctrl VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT2HN s2cn P1B ctrl VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ota_sense
