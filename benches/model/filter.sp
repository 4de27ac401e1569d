admittances of the two integrators' outputs in the filter, in place
.include circuits/filter.spice
.csparam vdd={vdd}

* vbn_v comes from the bias run, current_16 from the dac run
vavdd avdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* range select, ecg given by the model bench
vecg ecg 0 {ecg*vdd}
vecgb ecgb 0 {vdd - ecg*vdd}
vvbn vbn 0 {vbn_v}
vvref vrefs 0 2.0
xrref vrefs vref 0 rppd w=2u l=0.8u b=0
xladder vref enb ecg ecgb vcm xp xn thp thn avdd 0 ref_ladder

* two copies of the filter with the first trial code's current, inputs at vcm
* through the source resistance and outputs on the following stage's load; a
* test current drives int1 in the first and int2 in the second, so that one
* solve gives both columns of the impedance matrix
xrap vcm ina_p 0 rppd w=1u l=3.5u b=0
xran vcm ina_n 0 rppd w=1u l=3.5u b=0
xlap outa_p 0 cap_cmim w=18.3u l=18.3u
xlan outa_n 0 cap_cmim w=18.3u l=18.3u
iia1 avdd iba1 {current_16}
iia2 avdd iba2 {current_16}
iia3 avdd iba3 {current_16}
iia4 avdd iba4 {current_16}
xfa ina_p ina_n outa_p outa_n iba1 iba2 iba3 iba4 vcm cma1 cma1 cma2 cma2 en enb ecg ecgb vbn avdd 0 filter
itesta xfa.v1n xfa.v1p dc 0 ac 1

xrbp vcm inb_p 0 rppd w=1u l=3.5u b=0
xrbn vcm inb_n 0 rppd w=1u l=3.5u b=0
xlbp outb_p 0 cap_cmim w=18.3u l=18.3u
xlbn outb_n 0 cap_cmim w=18.3u l=18.3u
iib1 avdd ibb1 {current_16}
iib2 avdd ibb2 {current_16}
iib3 avdd ibb3 {current_16}
iib4 avdd ibb4 {current_16}
xfb inb_p inb_n outb_p outb_n ibb1 ibb2 ibb3 ibb4 vcm cmb1 cmb1 cmb2 cmb2 en enb ecg ecgb vbn avdd 0 filter
itestb outb_n outb_p dc 0 ac 1

.control
set num_threads=1
option klu
set wr_singlescale

* 1 kHz for the output conductances, 100 kHz for the capacitances, a tenth of
* both in the ecg range
let low = 1k*fscale
let high = 100k*fscale
ac dec 1 $&low $&high
let z11 = v(xfa.v1p) - v(xfa.v1n)
let z21 = v(outa_p) - v(outa_n)
let z12 = v(xfb.v1p) - v(xfb.v1n)
let z22 = v(outb_p) - v(outb_n)
wrdata filter_z.txt z11 z21 z12 z22
.endc
.end
