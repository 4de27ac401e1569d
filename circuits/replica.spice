* calibration replica: integrator, load, reset switch and comparator
.subckt replica xp xn vcm thp thn reset resetb strobe strobeb cmp ib5 ib6 cmo cmi en enb vbp vbn avdd vss

* gm_a integrates vx, gm_b sees vcm on both inputs
xint xp xn vcm vcm rampp rampn ib5 ib6 vcm cmo cmi en enb vbn avdd vss integrator
xload rampp rampn vbn avdd vss replica_load
xreset rampp rampn reset resetb avdd vss cal_switch
xcmp rampp rampn thp thn strobe strobeb cmp en enb vbp vbn avdd vss comparator
.ends
