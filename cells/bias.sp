* OTA bias distribution

.subckt bias VDD VSS IBIAS IBA IBB

* reference diode
* 4 fingers of 2u/2u carry the 10 uA drawn out of IBIAS; long channels for matching and low Vdsat spread
XMREF IBIAS IBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u

* one finger each: 2.5 uA into each OTA's reference diode
XMOA IBA IBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOB IBB IBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* routes to the two OTAs
* 20 fF: 300 um of route to each side of the array
XW0 IBIAS VSS cparasitic c=10f
XW1 IBA VSS cparasitic c=20f
XW2 IBB VSS cparasitic c=20f
.ends bias
