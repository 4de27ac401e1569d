.subckt biasgen en enb vbp vbn ready avdd vss

* core
xm1 vbn vbn vss vss sg13_hv_nmos w=2u l=8u
xm2a vbp vbn vr vss sg13_hv_nmos w=2u l=8u
xm2b vbp vbn vr vss sg13_hv_nmos w=2u l=8u
xm2c vbp vbn vr vss sg13_hv_nmos w=2u l=8u
xm2d vbp vbn vr vss sg13_hv_nmos w=2u l=8u
xm3 vbp vbp avdd avdd sg13_hv_pmos w=4u l=8u
xm4 vbn vbp avdd avdd sg13_hv_pmos w=4u l=8u
xr1 vr r1 vss rppd w=0.5u l=32.5u b=0
xr2 r1 r2 vss rppd w=0.5u l=32.5u b=0
xr3 r2 r3 vss rppd w=0.5u l=32.5u b=0
xr4 r3 r4 vss rppd w=0.5u l=32.5u b=0
xr5 r4 r5 vss rppd w=0.5u l=32.5u b=0
xr6 r5 r6 vss rppd w=0.5u l=32.5u b=0
xr7 r6 r7 vss rppd w=0.5u l=32.5u b=0
xr8 r7 vss vss rppd w=0.5u l=32.5u b=0

* start-up
* weak pull-up in eight 10 um segments
xmu_1 sg enb mu1 avdd sg13_hv_pmos w=0.5u l=10u
xmu_2 mu1 enb mu2 avdd sg13_hv_pmos w=0.5u l=10u
xmu_3 mu2 enb mu3 avdd sg13_hv_pmos w=0.5u l=10u
xmu_4 mu3 enb mu4 avdd sg13_hv_pmos w=0.5u l=10u
xmu_5 mu4 enb mu5 avdd sg13_hv_pmos w=0.5u l=10u
xmu_6 mu5 enb mu6 avdd sg13_hv_pmos w=0.5u l=10u
xmu_7 mu6 enb mu7 avdd sg13_hv_pmos w=0.5u l=10u
xmu_8 mu7 enb avdd avdd sg13_hv_pmos w=0.5u l=10u
xmd sg vbn vss vss sg13_hv_nmos w=2u l=8u
xms vbp sg vbn vss sg13_hv_nmos w=1u l=2u

* start-up copy
* the dac's gates give the core alone a 2 us tail, so a copy at eight times its
* current, drawn in the core's own unit fingers and one rppd unit, shares vbp
* and vbn until ready rises and is then clamped off
xcm1 vbn_copy vbn_copy vss vss sg13_hv_nmos w=16u l=8u ng=8
xcm2 vbp_copy vbn_copy vr_copy vss sg13_hv_nmos w=64u l=8u ng=32
xcm3 vbp_copy vbp_copy avdd avdd sg13_hv_pmos w=32u l=8u ng=8
xcm4 vbn_copy vbp_copy avdd avdd sg13_hv_pmos w=32u l=8u ng=8
xrc vr_copy vss vss rppd w=0.5u l=32.5u b=0

* copy switches
* half-size dummies take back the switches' channel charge, which would
* otherwise kick vbn by a few tenths of a percent as the copy leaves
xsp vbp boostb vbp_copy avdd sg13_hv_pmos w=0.6u l=0.45u
xsn vbn boost vbn_copy vss sg13_hv_nmos w=0.6u l=0.45u
xdp vbp boost vbp avdd sg13_hv_pmos w=0.3u l=0.45u
xdn vbn boostb vbn vss sg13_hv_nmos w=0.3u l=0.45u
xkp vbp_copy copy_offb avdd avdd sg13_hv_pmos w=0.5u l=2u
xkn vbn_copy copy_off vss vss sg13_hv_nmos w=0.5u l=2u

* copy gating
* boost is slowed to 15 to 30 ns edges to keep the switch glitch small, and
* copy_off switches low so that the clamps close only after the switches
* have opened
xg1p boostb en avdd avdd sg13_hv_pmos w=0.5u l=4u
xg2p boostb rb avdd avdd sg13_hv_pmos w=0.5u l=4u
xg1n boostb en nand vss sg13_hv_nmos w=0.5u l=4u
xg2n nand rb vss vss sg13_hv_nmos w=0.5u l=4u
xg3p boost boostb avdd avdd sg13_hv_pmos w=0.5u l=4u
xg3n boost boostb vss vss sg13_hv_nmos w=0.5u l=4u
xcb1 boostb vss cap_cmim w=8u l=8u
xcb2 boost vss cap_cmim w=8u l=8u
xg4p copy_off boost avdd avdd sg13_hv_pmos w=0.5u l=4u
xg4n copy_off boost vss vss sg13_hv_nmos w=2u l=0.5u
xg5p copy_offb copy_off avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xg5n copy_offb copy_off vss vss sg13_hv_nmos w=0.5u l=0.5u

* power-down
xoffp vbp en avdd avdd sg13_hv_pmos w=1u l=1u
xoffn vbn enb vss vss sg13_hv_nmos w=1u l=1u
xoffs sg enb vss vss sg13_hv_nmos w=1u l=1u
xoffr rd enb vss vss sg13_hv_nmos w=1u l=1u

* ready
* the timer runs 2.1 to 2.9 us over the corners, after the copy has brought
* the current within about 0.5 %, and its short mirror keeps the charge that moves
* as it enters triode off vbp
xmrp rd vbp avdd avdd sg13_hv_pmos w=0.5u l=2u
xmrn_d rd vbn mrn vss sg13_hv_nmos w=1u l=8u
xmrn_s mrn vbn vss vss sg13_hv_nmos w=1u l=8u
xcr rd vss cap_cmim w=19.5u l=19.5u
xi1p rb rd avdd avdd sg13_hv_pmos w=1u l=2u
xi1n rb rd vss vss sg13_hv_nmos w=0.5u l=2u
xi2p ready rb avdd avdd sg13_hv_pmos w=1u l=0.5u
xi2n ready rb vss vss sg13_hv_nmos w=0.5u l=0.5u

* supply check
* rd is held low until avdd clears two pmos diodes and an nmos threshold, about
* 2.4 to 2.7 V over the corners, because a calibration started lower on a rising
* supply keeps a wrong code. The diode chain runs at eight units (about 4 uA):
* at one unit the operating point's gmin stepping stalled where the chain
* releases rd, and every bench at slow fell back to a transient solve.
xsd1 sa sa avdd avdd sg13_hv_pmos w=32u l=8u ng=8
xsd2 sb sb sa sa sg13_hv_pmos w=32u l=8u ng=8
xsd3 sb vbn vss vss sg13_hv_nmos w=8u l=8u ng=8
xsd4 low sb vss vss sg13_hv_nmos w=1u l=4u
xsd5 low vbp avdd avdd sg13_hv_pmos w=1u l=8u
xsd6 rd low vss vss sg13_hv_nmos w=1u l=1u

* wire loads
xcwp vbp avdd cparasitic c=50f
xcwn vbn vss cparasitic c=50f
xcwcp vbp_copy avdd cparasitic c=20f
xcwcn vbn_copy vss cparasitic c=20f
.ends
