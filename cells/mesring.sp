* mesring top level

.subckt mesring VDD VSS INP INN VREFP VREFN VCM IBIAS CK1 CK2 RST_N TEST DOUTA DOUTB TDOA TDOB TVALID

* analog loop
Xloop VDD VSS INP INN VREFP VREFN VCM IBIAS CK1 CK2 opena kicka clra openb kickb clrb da db p1 p2 modulator

* test-mode sequencer
* It runs on phi1 rather than CK1, so its controls always change after phi2 has fallen, whatever the CK2-to-CK1 gap.
* Path B's controls pass its latches while phi2 is high, so they change only while path B holds.
Xseq VDD VSS p1 p2 RST_N TEST da db opena kicka clra openb kickb clrb TDOA TDOB TVALID sequencer

* output drivers
* buf_2: the pads' 20 fF and more, without loading the comparators' latches
Xouta DOUTA da VDD VSS sg13g2_buf_2
Xoutb DOUTB db VDD VSS sg13g2_buf_2
.ends mesring
