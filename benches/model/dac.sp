ib of cal_dac over the codes, vbp held at biasgen's level
.csparam vdd={vdd}

* vbp_drop_v comes from the bias run
vavdd avdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vvbp avdd vbp {vbp_drop_v}

* each copy into a source at the ib mirror's gate voltage
vl1 ib1 0 0.9
vl2 ib2 0 0.9
vl3 ib3 0 0.9
vl4 ib4 0 0.9
vl5 ib5 0 0.9
vl6 ib6 0 0.9

* code lines follow a swept voltage, each bit changing over half a code so
* that the sweep can follow the operating point from one code to the next
vcode code 0 0
bc4 c4 0 v = {vdd}*pwl(v(code), 0, 0, 15.5, 0, 16, 1, 31, 1)
bc4b c4b 0 v = {vdd} - v(c4)
bc3 c3 0 v = {vdd}*pwl(v(code), 0, 0, 7.5, 0, 8, 1, 15.5, 1, 16, 0, 23.5, 0, 24, 1, 31, 1)
bc3b c3b 0 v = {vdd} - v(c3)
bc2 c2 0 v = {vdd}*pwl(v(code), 0, 0, 3.5, 0, 4, 1, 7.5, 1, 8, 0, 11.5, 0, 12, 1, 15.5, 1, 16, 0,
+ 19.5, 0, 20, 1, 23.5, 1, 24, 0, 27.5, 0, 28, 1, 31, 1)
bc2b c2b 0 v = {vdd} - v(c2)
bc1 c1 0 v = {vdd}*pwl(v(code), 0, 0, 1.5, 0, 2, 1, 3.5, 1, 4, 0, 5.5, 0, 6, 1, 7.5, 1, 8, 0,
+ 9.5, 0, 10, 1, 11.5, 1, 12, 0, 13.5, 0, 14, 1, 15.5, 1, 16, 0, 17.5, 0, 18, 1, 19.5, 1, 20, 0,
+ 21.5, 0, 22, 1, 23.5, 1, 24, 0, 25.5, 0, 26, 1, 27.5, 1, 28, 0, 29.5, 0, 30, 1, 31, 1)
bc1b c1b 0 v = {vdd} - v(c1)
bc0 c0 0 v = {vdd}*pwl(v(code), 0, 0, 0.5, 0, 1, 1, 1.5, 1, 2, 0, 2.5, 0, 3, 1, 3.5, 1, 4, 0,
+ 4.5, 0, 5, 1, 5.5, 1, 6, 0, 6.5, 0, 7, 1, 7.5, 1, 8, 0, 8.5, 0, 9, 1, 9.5, 1, 10, 0,
+ 10.5, 0, 11, 1, 11.5, 1, 12, 0, 12.5, 0, 13, 1, 13.5, 1, 14, 0, 14.5, 0, 15, 1, 15.5, 1, 16, 0,
+ 16.5, 0, 17, 1, 17.5, 1, 18, 0, 18.5, 0, 19, 1, 19.5, 1, 20, 0, 20.5, 0, 21, 1, 21.5, 1, 22, 0,
+ 22.5, 0, 23, 1, 23.5, 1, 24, 0, 24.5, 0, 25, 1, 25.5, 1, 26, 0, 26.5, 0, 27, 1, 27.5, 1, 28, 0,
+ 28.5, 0, 29, 1, 29.5, 1, 30, 0, 30.5, 0, 31, 1)
bc0b c0b 0 v = {vdd} - v(c0)

xdac c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b en enb vbp ib1 ib2 ib3 ib4 ib5 ib6 avdd 0 cal_dac

.control
set num_threads=1
set wr_singlescale
option klu
dc vcode 0 31 0.125
let ib1 = i(vl1)
let ib2 = i(vl2)
let ib3 = i(vl3)
let ib4 = i(vl4)
let ib5 = i(vl5)
let ib6 = i(vl6)
wrdata dac.txt ib1 ib2 ib3 ib4 ib5 ib6
.endc
.end
