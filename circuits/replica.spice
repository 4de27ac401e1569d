* calibration replica: a copy of the first integrator, reset switch and comparator
.subckt replica xp xn vcm thp thn reset resetb strobe strobeb cmp ib5 ib6 cmo cmi en enb ecg ecgb vbp vbn avdd vss

* gm_a and gm_b both integrate vx onto the first integrator's capacitance, so the
* ramp is that of one cell on the second integrator's, with half the relative
* offset and the mean of two cells' gm
xint xp xn xp xn rampp rampn ib5 ib6 vcm cmo cmi en enb vbn avdd vss integrator
xextra rampp rampn vcm vbn avdd vss cap_extra
xload rampp rampn vbn avdd vss replica_load
xdummy rampp rampn vcm vbn avdd vss cal_dummy
xbanka rampp rampn vcm ecg ecgb avdd vss cap_bank
xbankb rampp rampn vcm ecg ecgb avdd vss cap_bank
xreset rampp rampn reset resetb avdd vss cal_switch
xcmp rampp rampn thp thn strobe strobeb cmp en enb vbp vbn avdd vss comparator
.ends
