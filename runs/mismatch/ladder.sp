ratio of the ladder's threshold to its vx
vavdd avdd 0 {vdd}
vvref vrefs 0 2.0
xrref vrefs vref 0 rppd w=2u l=0.8u b=0
venb enb 0 0
xladder vref enb vcm xp xn thp thn avdd 0 ref_ladder

.control
set num_threads=1
op
let ladder_ratio = (v(thp) - v(thn))/(v(xp) - v(xn))
let vcm_v = v(vcm)
print ladder_ratio vcm_v
.endc
.end
