* Feedback DAC

.subckt dac VDD VSS Q HOLD HOLDB INTEG INTEGE OPEN KICK CLR
+ SUM SUMB INPUT INPUTB MID MIDB POS POSB NEG NEGB RESET RESETB

* Decision latch, transparent while the path holds
* A clocked inverter into the storage node, an output inverter and a clocked feedback inverter give
* both polarities. The latch keeps a strobe that starts before INTEG falls from moving the reference
* mid-phase.
* 0.5u/0.75u: a light load on the comparator's output
* 0.3u: feedback only holds the node, and must not fight the input stage
* 0.5u/0.75u output: two or three gate inputs of the logic below
XMYP1 yp1 Q VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMYP2 decision_n HOLDB yp1 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMYN2 decision_n HOLD yn1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMYN1 yn1 Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMYP3 decision decision_n VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMYN3 decision decision_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMYP4 yp4 decision VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMYP5 decision_n HOLD yp4 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMYN5 decision_n HOLDB yn4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMYN4 yn4 decision VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Control complements
* The sequencer times each path's controls, so they change only while the path holds.
* 0.5u/0.75u: three or four gate inputs of the logic below
XMON open_n OPEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOP open_n OPEN VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMKN kick_n KICK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKP kick_n KICK VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMCN clear_n CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCP clear_n CLR VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* Select logic
* Apart from INPUT's NOR, each gate drives only its select's driver, so small devices suffice. The
* phase input of SUM, POS and NEG sits next to the output, because it arrives last.
* 1u, and 2u for the NMOS stacks of SUM and NEG

* top plates to the summing node unless clearing
XMSP1 sum_n INTEGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP2 sum_n clear_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN1 sum_n INTEGE sn1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN2 sn1 clear_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bottom plates to the input unless the loop is open
* The NOR drives INPUT itself, one stage after HOLDB, which lags HOLD by one stage.
* 0.5u/2u: under 0.5 ns into INPUT's 70 fF at ss_cold through the stack of two PMOS
XMIP1 ip1 OPEN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIP2 INPUT HOLDB ip1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN1 INPUT HOLDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN2 INPUT OPEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bottom plates to VCM when open, except in a kicked integration
XMMN1 mid_n OPEN mn1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMN2 mn1 HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMN3 mn1 INTEG mn3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMN4 mn3 kick_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMP1 mid_n OPEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMP2 mid_n HOLD mp2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMP3 mp2 INTEG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMMP4 mp2 kick_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference for y = +1, also forced by a kick
XMPN1 pos_n INTEG pn1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPN2 pn1 KICK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPN3 pn1 decision pn3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPN4 pn3 open_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPP1 pos_n INTEG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPP2 pos_n KICK pp2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPP3 pp2 decision VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPP4 pp2 open_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference for y = -1
XMNN1 neg_n INTEG nn1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNN2 nn1 kick_n nn2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNN3 nn2 open_n nn3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNN4 nn3 decision_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP1 neg_n INTEG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNP2 neg_n kick_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNP3 neg_n open_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNP4 neg_n decision_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Complementary drivers for the transmission gates
* Each complement is one inverter on its true line, so the two edges are one stage apart.
* SUM and SUMB carry the CI and 2CF top-plate gates of both sides, about 180 fF and 120 fF with the
* route. 1.5u/3u and 1u/2u keep both edges under 0.4 ns at ss_cold, so SUM opens well inside
* the 1 ns early lead of INTEGE.
XMDSN0 SUM sum_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMDSP0 SUM sum_n VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMDSN1 SUMB SUM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDSP1 SUMB SUM VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT, MID, POS and NEG each gate two 5u NMOS and two 5u PMOS switches, about 70 fF and 50 fF
* with the route. 0.5u/1u and 0.4u/0.8u keep both edges under 0.6 ns at ss_cold.
XMDIN1 INPUTB INPUT VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMDIP1 INPUTB INPUT VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMDMN0 MID mid_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDMP0 MID mid_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDMN1 MIDB MID VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMDMP1 MIDB MID VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMDPN0 POS pos_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDPP0 POS pos_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDPN1 POSB POS VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMDPP1 POSB POS VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMDNN0 NEG neg_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDNP0 NEG neg_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDNN1 NEGB NEG VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMDNP1 NEGB NEG VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* RESET gates two 2u NMOS and two 2u PMOS switches, about 35 fF and 25 fF with the route.
* 0.4u/0.8u: CF reset is not timed, and this still switches within 0.5 ns at ss_cold.
XMDRN0 RESET clear_n VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMDRP0 RESET clear_n VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMDRN1 RESETB RESET VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMDRP1 RESETB RESET VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Routes to the core
XW0 SUM VSS cparasitic c=15f
XW1 SUMB VSS cparasitic c=15f
XW2 INPUT VSS cparasitic c=15f
XW3 INPUTB VSS cparasitic c=15f
XW4 MID VSS cparasitic c=15f
XW5 MIDB VSS cparasitic c=15f
XW6 POS VSS cparasitic c=15f
XW7 POSB VSS cparasitic c=15f
XW8 NEG VSS cparasitic c=15f
XW9 NEGB VSS cparasitic c=15f
XW10 RESET VSS cparasitic c=15f
XW11 RESETB VSS cparasitic c=15f
.ends dac
