* the filter's load on the dac and the ladder, for the calibration transient
.subckt filter inp inn outp outn ib1 ib2 ib3 ib4 vcm cmo1 cmi1 cmo2 cmi2 en enb ecg ecgb vbn avdd vss

* ib mirror inputs and power-down clamps of the four gm cells
* vbn and the inputs reach only gates in the filter and are left open here
xm8_1d ib1 ib1 m8_1 vss sg13_hv_nmos w=16u l=8u ng=2
xm8_1s m8_1 ib1 vss vss sg13_hv_nmos w=16u l=8u ng=2
xm14_1 ib1 enb vss vss sg13_hv_nmos w=1u l=1u
xm8_2d ib2 ib2 m8_2 vss sg13_hv_nmos w=16u l=8u ng=2
xm8_2s m8_2 ib2 vss vss sg13_hv_nmos w=16u l=8u ng=2
xm14_2 ib2 enb vss vss sg13_hv_nmos w=1u l=1u
xm8_3d ib3 ib3 m8_3 vss sg13_hv_nmos w=16u l=8u ng=2
xm8_3s m8_3 ib3 vss vss sg13_hv_nmos w=16u l=8u ng=2
xm14_3 ib3 enb vss vss sg13_hv_nmos w=1u l=1u
xm8_4d ib4 ib4 m8_4 vss sg13_hv_nmos w=16u l=8u ng=2
xm8_4s m8_4 ib4 vss vss sg13_hv_nmos w=16u l=8u ng=2
xm14_4 ib4 enb vss vss sg13_hv_nmos w=1u l=1u

* capacitor banks as placed in the filter
* In the 100 khz range their hold switches charge the plates from vcm at
* enable. The integrator outputs that they sit on are held here at vcm's dc
* level, which also gives the testbench's output capacitors a dc path.
xbank1a v1p v1n vcm ecg ecgb avdd vss cap_bank
xbank1b v1p v1n vcm ecg ecgb avdd vss cap_bank
xbank2 outp outn vcm ecg ecgb avdd vss cap_bank
rhold1p v1p vcm 1g
rhold1n v1n vcm 1g
rholdp outp vcm 1g
rholdn outn vcm 1g

* mismatch draws
* The kit draws mismatch per device in netlist order, and the replica follows
* the filter. filter_draws, which gertune.cosim_ac writes, takes the draws of
* the filter's devices that are missing here, so that the replica keeps the
* draw it has in the whole chip.
xdraws vss filter_draws
.ends
