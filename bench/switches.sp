mesring resonator switch on-resistance

* Supply, gate drive and the swept common mode
Vsupply VDD 0 {vdd}
Von on 0 {vdd}
Voff off 0 0
Vcm cm 0 {vdd/2}

* One transmission gate of each kind, held on, its far side 1 mV above the common mode
* The sizes are those of the resonator cell and must follow it.
* CI top plate, to VCM and to the summing node
XNTOP top on cm 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPTOP top off cm VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Vtop top cm 1m

* CI bottom plate, to the input, VCM and the references
XNBOTTOM bottom on cm 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPBOTTOM bottom off cm VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Vbottom bottom cm 1m

* 2CF plates, to the outputs, VCM and the summing node
XNDOUBLE double on cm 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDOUBLE double off cm VDD sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Vdouble double cm 1m

* CF reset
XNRESET reset on cm 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPRESET reset off cm VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vreset reset cm 1m

.csparam vdd_c={vdd}
.dc Vcm 0.2 {vdd-0.2} 5m

.control
set num_threads=1
run

* Hand the currents to the post script
let common_mode = v(cm)
let top = i(vtop)
let bottom = i(vbottom)
let double = i(vdouble)
let reset = i(vreset)
let supply = common_mode * 0 + vdd_c
set wr_singlescale
set wr_vecnames
wrdata switches.txt common_mode top bottom double reset supply
.endc
.end
