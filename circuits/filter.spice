* second-order butterworth gm-c low-pass
.subckt filter inp inn outp outn ib1 ib2 ib3 ib4 vcm cmo1 cmi1 cmo2 cmi2 en enb ecg ecgb vbn avdd vss

* first integrator: input and negated output
* it carries twice the replica's calibration load, so that its capacitance stays
* twice the second integrator's and equal to the replica's
xint1 inp inn outn outp v1p v1n ib1 ib2 vcm cmo1 cmi1 en enb vbn avdd vss integrator
xextra v1p v1n vcm vbn avdd vss cap_extra
xdummy1a v1p v1n vcm vbn avdd vss cal_dummy
xdummy1b v1p v1n vcm vbn avdd vss cal_dummy
xbank1a v1p v1n vcm ecg ecgb avdd vss cap_bank
xbank1b v1p v1n vcm ecg ecgb avdd vss cap_bank

* second integrator: first output, and its own negated output for damping
xint2 v1p v1n outn outp outp outn ib3 ib4 vcm cmo2 cmi2 en enb vbn avdd vss integrator
xdummy2 outp outn vcm vbn avdd vss cal_dummy
xbank2 outp outn vcm ecg ecgb avdd vss cap_bank
.ends
