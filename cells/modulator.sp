* mesring analog loop

.subckt modulator VDD VSS INP INN VREFP VREFN VCM IBIAS CK1 CK2
+ OPENA KICKA CLRA OPENB KICKB CLRB DA DB P1 P2

* bias and clocks
Xbias VDD VSS IBIAS iba ibb bias
Xclock VDD VSS CK1 CK2 P1 p1b P2 p2b p1e p1eb p2e p2eb sta stb clockgen

* resonator core, path A holds in phi1 and path B in phi2
Xcore VDD VSS INP INN VREFP VREFN VCM P1 p1b P2 p2b p1e p1eb p2e p2eb
+ suma sumab inputa inputab mida midab posa posab nega negab reseta resetab
+ sumb sumbb inputb inputbb midb midbb posb posbb negb negbb resetb resetbb
+ iba ibb outap outan outbp outbn resonator

* comparators, each strobed after its path integrates
Xcompa VDD VSS outap outan sta DA dab comparator
Xcompb VDD VSS outbp outbn stb DB dbb comparator

* feedback DACs
Xdaca VDD VSS DA P1 p1b P2 p2e OPENA KICKA CLRA
+ suma sumab inputa inputab mida midab posa posab nega negab reseta resetab dac
Xdacb VDD VSS DB P2 p2b P1 p1e OPENB KICKB CLRB
+ sumb sumbb inputb inputbb midb midbb posb posbb negb negbb resetb resetbb dac

* routes
* 30 fF: decisions and controls cross from the comparators and the sequencer to the DACs
XW0 DA VSS cparasitic c=30f
XW1 DB VSS cparasitic c=30f
XW2 OPENA VSS cparasitic c=30f
XW3 KICKA VSS cparasitic c=30f
XW4 CLRA VSS cparasitic c=30f
XW5 OPENB VSS cparasitic c=30f
XW6 KICKB VSS cparasitic c=30f
XW7 CLRB VSS cparasitic c=30f

* Core outputs, references and input
* The drawn core carries its own wiring, so these loads stand for the routes outside it.
XWO0 outap VSS cparasitic c=20f
XWO1 outan VSS cparasitic c=20f
XWO2 outbp VSS cparasitic c=20f
XWO3 outbn VSS cparasitic c=20f
XWR0 VREFP VSS cparasitic c=50f
XWR1 VREFN VSS cparasitic c=50f
XWR2 VCM VSS cparasitic c=50f
XWR3 INP VSS cparasitic c=30f
XWR4 INN VSS cparasitic c=30f

* Phase lines
* Each runs from the clock generator across the core to every switch of its phase, about 250 um of metal.
XWP0 P1 VSS cparasitic c=50f
XWP1 p1b VSS cparasitic c=50f
XWP2 P2 VSS cparasitic c=50f
XWP3 p2b VSS cparasitic c=50f
XWP4 p1e VSS cparasitic c=50f
XWP5 p1eb VSS cparasitic c=50f
XWP6 p2e VSS cparasitic c=50f
XWP7 p2eb VSS cparasitic c=50f
.ends modulator
