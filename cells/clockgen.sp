* mesring clock generator

.subckt clockgen VDD VSS CK1 CK2 P1 P1B P2 P2B P1E P1EB P2E P2EB STA STB

* phase 1 enable, held off until phase 2 has been off for the feedback delay
* nand2_1: the falling edge of P1E starts here, identical to the phase 2 side
Xen1 a1 CK1 f1 VDD VSS sg13g2_nand2_1
Xen1i e1 a1 VDD VSS sg13g2_inv_1

* phase 2 enable, mirror image of phase 1
Xen2 a2 CK2 f2 VDD VSS sg13g2_nand2_1
Xen2i e2 a2 VDD VSS sg13g2_inv_1

* late fall of phase 1
* The RC sets the early lead of P1E, because poly and MIM track better over corners than gate delays.
* inv_2: output resistance under 5% of the 42 kOhm
Xlate1d r1i e1 VDD VSS sg13g2_inv_2
* rppd 42 kOhm with 75 fF: 2.3 ns to mid-rail, centred in the 2 to 4 ns window over corners
Xlate1r r1i r1o VSS rppd w=0.5u l=80u
Xlate1c r1o VSS cap_cmim w=7.02u l=7.02u
* inv_2: a weaker receiver adds 0.3 ns at ss_cold on the slow ramp
Xlate1s d1 r1o VDD VSS sg13g2_inv_2

* late fall of phase 2
Xlate2d r2i e2 VDD VSS sg13g2_inv_2
Xlate2r r2i r2o VSS rppd w=0.5u l=80u
Xlate2c r2o VSS cap_cmim w=7.02u l=7.02u
Xlate2s d2 r2o VDD VSS sg13g2_inv_2

* phase gates, early and late
* nor2_2: drives an inv_4 and an inv_2 with sub-ns edges at ss_cold
* The early gate keeps its second input low so both rise through the same stack.
Xg1e z1 e1 VSS VDD VSS sg13g2_nor2_2
Xg1l y1 e1 d1 VDD VSS sg13g2_nor2_2
Xg2e z2 e2 VSS VDD VSS sg13g2_nor2_2
Xg2l y2 e2 d2 VDD VSS sg13g2_nor2_2

* phase 1 drivers
* inv_4: edges under 0.5 ns into the loop's line loads at ss_cold
* inv_2: complement predriver, one stage behind the true phase
Xd1e P1E z1 VDD VSS sg13g2_inv_4
Xd1eb z1b z1 VDD VSS sg13g2_inv_2
Xd1ebo P1EB z1b VDD VSS sg13g2_inv_4
Xd1 P1 y1 VDD VSS sg13g2_inv_4
Xd1b y1b y1 VDD VSS sg13g2_inv_2
Xd1bo P1B y1b VDD VSS sg13g2_inv_4

* phase 2 drivers
Xd2e P2E z2 VDD VSS sg13g2_inv_4
Xd2eb z2b z2 VDD VSS sg13g2_inv_2
Xd2ebo P2EB z2b VDD VSS sg13g2_inv_4
Xd2 P2 y2 VDD VSS sg13g2_inv_4
Xd2b y2b y2 VDD VSS sg13g2_inv_2
Xd2bo P2B y2b VDD VSS sg13g2_inv_4

* non-overlap feedback from the last line to turn off
* Sense P1B and P2B, since the complements lag the true phases by one stage.
* rppd 48 kOhm with 125 fF: non-overlap of about 5 ns at typical
Xfb1d k1i P1B VDD VSS sg13g2_inv_1
Xfb1r k1i k1o VSS rppd w=0.5u l=92u
Xfb1c k1o VSS cap_cmim w=9.07u l=9.07u
Xfb1s f2 k1o VDD VSS sg13g2_inv_1
Xfb2d k2i P2B VDD VSS sg13g2_inv_1
Xfb2r k2i k2o VSS rppd w=0.5u l=92u
Xfb2c k2o VSS cap_cmim w=9.07u l=9.07u
Xfb2s f1 k2o VDD VSS sg13g2_inv_1

* comparator strobes
* STA rises a few gate delays after P2 falls and falls when P2 rises.
* The strobes follow the late phases. Taken from P2E, STA rose while the DAC was still opening the
* top-plate switches to the summing node, and the comparator's kickback on the outputs moved charge
* from CF onto CI and 2CF, which cost 0.45 % of pole radius at ff_hot.
* inv_2: 20 fF comparator clock plus the DAC latch
Xsa1 sa1 P2 VDD VSS sg13g2_inv_1
Xsa2 sa2 sa1 VDD VSS sg13g2_inv_1
Xsa3 STA sa2 VDD VSS sg13g2_inv_2
Xsb1 sb1 P1 VDD VSS sg13g2_inv_1
Xsb2 sb2 sb1 VDD VSS sg13g2_inv_1
Xsb3 STB sb2 VDD VSS sg13g2_inv_2

* wire loads
* 5 fF: feedback nets cross the cell
Xw1 P1B VSS cparasitic c=5f
Xw2 P2B VSS cparasitic c=5f
Xw3 f1 VSS cparasitic c=5f
Xw4 f2 VSS cparasitic c=5f
.ends clockgen
