* mesring bench clocks

* Two-phase clock with real edges
* Each edge carries PWL points at every quarter of its ramp, and the flat stretches one every 0.5 ns for
* 10 ns after each edge. The waveform is that of a pulse, but ngspice then restarts at first order with
* short steps through every phase edge, as it does at a source's corner. Without the points it carried
* second-order steps of up to 1 ns into the edges that the clock generator makes and stopped there with
* 'Timestep too small' within 6.5 us at ss_cold and ff_hot. With points on the flat stretches alone, a
* tt run still stopped 0.35 ns into a CK1 fall.
* 10 ns: the clock generator's last edge after a source edge (the rising phase after the non-overlap)
* comes 7.5 ns after it at ss_cold, and the DAC selects follow within a nanosecond. Points up to 15 ns
* took 2.5 to 5 % more Newton iterations in 12 us modulator runs at tt and ss_cold, and moved the
* sampled states by no more than 2.4 uV.
.param rise1={tstart} fall1={tstart+tck/2-tgap} rise2={tstart+tck/2} fall2={tstart+tck-tgap}
Vck1 ck1_src 0 PWL(0 0 {rise1} 0 {rise1+tedge/4} {vdd/4} {rise1+tedge/2} {vdd/2} {rise1+3*tedge/4} {3*vdd/4} {rise1+tedge} {vdd} {rise1+1.5n} {vdd} {rise1+2n} {vdd} {rise1+2.5n} {vdd} {rise1+3n} {vdd}
+ {rise1+3.5n} {vdd} {rise1+4n} {vdd} {rise1+4.5n} {vdd} {rise1+5n} {vdd} {rise1+5.5n} {vdd} {rise1+6n} {vdd} {rise1+6.5n} {vdd} {rise1+7n} {vdd} {rise1+7.5n} {vdd} {rise1+8n} {vdd}
+ {rise1+8.5n} {vdd} {rise1+9n} {vdd} {rise1+9.5n} {vdd} {rise1+10n} {vdd} {fall1} {vdd} {fall1+tedge/4} {3*vdd/4} {fall1+tedge/2} {vdd/2} {fall1+3*tedge/4} {vdd/4} {fall1+tedge} 0
+ {fall1+1.5n} 0 {fall1+2n} 0 {fall1+2.5n} 0 {fall1+3n} 0 {fall1+3.5n} 0 {fall1+4n} 0 {fall1+4.5n} 0 {fall1+5n} 0 {fall1+5.5n} 0 {fall1+6n} 0 {fall1+6.5n} 0 {fall1+7n} 0 {fall1+7.5n} 0
+ {fall1+8n} 0 {fall1+8.5n} 0 {fall1+9n} 0 {fall1+9.5n} 0 {fall1+10n} 0 {rise1+tck} 0) r={rise1}
Rck1 ck1_src CK1 50
Vck2 ck2_src 0 PWL(0 0 {rise2} 0 {rise2+tedge/4} {vdd/4} {rise2+tedge/2} {vdd/2} {rise2+3*tedge/4} {3*vdd/4} {rise2+tedge} {vdd} {rise2+1.5n} {vdd} {rise2+2n} {vdd} {rise2+2.5n} {vdd} {rise2+3n} {vdd}
+ {rise2+3.5n} {vdd} {rise2+4n} {vdd} {rise2+4.5n} {vdd} {rise2+5n} {vdd} {rise2+5.5n} {vdd} {rise2+6n} {vdd} {rise2+6.5n} {vdd} {rise2+7n} {vdd} {rise2+7.5n} {vdd} {rise2+8n} {vdd}
+ {rise2+8.5n} {vdd} {rise2+9n} {vdd} {rise2+9.5n} {vdd} {rise2+10n} {vdd} {fall2} {vdd} {fall2+tedge/4} {3*vdd/4} {fall2+tedge/2} {vdd/2} {fall2+3*tedge/4} {vdd/4} {fall2+tedge} 0
+ {fall2+1.5n} 0 {fall2+2n} 0 {fall2+2.5n} 0 {fall2+3n} 0 {fall2+3.5n} 0 {fall2+4n} 0 {fall2+4.5n} 0 {fall2+5n} 0 {fall2+5.5n} 0 {fall2+6n} 0 {fall2+6.5n} 0 {fall2+7n} 0 {fall2+7.5n} 0
+ {fall2+8n} 0 {fall2+8.5n} 0 {fall2+9n} 0 {fall2+9.5n} 0 {fall2+10n} 0 {rise2+tck} 0) r={rise2}
Rck2 ck2_src CK2 50
