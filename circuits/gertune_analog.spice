* gertune analog top: filter, replica, bias, dac, ladder and level shifters
.subckt gertune_analog inp inn outp outn vcm vref en ecg code4 code3 code2 code1 code0 reset strobe cmp ready
+ cmo1 cmi1 cmo2 cmi2 cmo3 cmi3 avdd dvdd vss

* control inputs up to avdd
xlen en ena enb dvdd avdd vss level_up
xlecg ecg ecga ecgb dvdd avdd vss level_up
xl4 code4 c4 c4b dvdd avdd vss level_up
xl3 code3 c3 c3b dvdd avdd vss level_up
xl2 code2 c2 c2b dvdd avdd vss level_up
xl1 code1 c1 c1b dvdd avdd vss level_up
xl0 code0 c0 c0b dvdd avdd vss level_up
xlreset reset reseta resetb dvdd avdd vss level_up
xlstrobe strobe strobea strobeb dvdd avdd vss level_up

* decisions down to dvdd
xlcmp cmpa cmp dvdd vss level_down
xlready readya ready dvdd vss level_down

* references
xbias ena enb vbp vbn readya avdd vss biasgen
xdac c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b ena enb vbp ib1 ib2 ib3 ib4 ib5 ib6 avdd vss cal_dac
xladder vref enb ecga ecgb vcm xp xn thp thn avdd vss ref_ladder

* signal path and its replica
xfilter inp inn outp outn ib1 ib2 ib3 ib4 vcm cmo1 cmi1 cmo2 cmi2 ena enb ecga ecgb vbn avdd vss filter
xreplica xp xn vcm thp thn reseta resetb strobea strobeb cmpa ib5 ib6 cmo3 cmi3 ena enb ecga ecgb vbp vbn avdd vss replica

* wire loads on the long bias and reference runs
xc1 vcm vss cparasitic c=50f
xc2 vbn vss cparasitic c=30f
xc3 vbp vss cparasitic c=30f
.ends
