* calibration reference ladder on rppd
.subckt ref_ladder vref enb ecg ecgb vcm xp xn thp thn avdd vss

* feed switch, off while en is low
xsw top enb vref avdd sg13_hv_pmos w=4u l=1u

* 400 kohm from 2.0 V, 5 uA
* vth = thp - thn = 0.6 V and vx = xp - xn = 0.324 V. Their ratio of 1.850 is
* sqrt(2) w0 (T - lag) at 100 kHz, with T = 2 us less the comparator's lag of
* 8.6 ns on the ramp at typical, raised 1.6 % for the sar's truncation and
* 2.85 % for the replica's ramp, which runs ahead of the filter by that much
* in the cal bench at typical and fast.
xrtop top tapp vss rppd w=1u l=38.64u b=0
xrbp ecgp xp vss rppd w=1u l=101.72u b=0
xrcp xp vcm vss rppd w=1u l=125.94u b=0
xrcn vcm xn vss rppd w=1u l=125.94u b=0
xrbn xn ecgn vss rppd w=1u l=101.72u b=0
xr1 tapn b1 vss rppd w=1u l=105.03u b=0
xr2 b1 b2 vss rppd w=1u l=105.03u b=0
xr3 b2 b3 vss rppd w=1u l=105.03u b=0
xr4 b3 b4 vss rppd w=1u l=105.03u b=0
xr5 b4 b5 vss rppd w=1u l=105.03u b=0
xr6 b5 b6 vss rppd w=1u l=105.03u b=0
xr7 b6 b7 vss rppd w=1u l=105.03u b=0
xr8 b7 b8 vss rppd w=1u l=105.03u b=0
xr9 b8 b9 vss rppd w=1u l=105.03u b=0
xr10 b9 vss vss rppd w=1u l=105.03u b=0

* ecg range threshold
* in the ecg range the comparator's lag is 0.04 % of T and the linear bank
* dilutes the replica's early ramp, so its threshold sits inward of the 100 khz
* one. The split pieces are shortened by one end resistance in all, so the
* 100 khz taps keep their ratio.
xrtp tapp ecgp vss rppd w=1u l=5u b=0
xrtn ecgn tapn vss rppd w=1u l=5u b=0

* tap select
* transmission gates, because the taps sit near 1.95 and 1.35 v
xsfpn tapp ecgb thp vss sg13_hv_nmos w=1u l=0.45u
xsfpp tapp ecg thp avdd sg13_hv_pmos w=1u l=0.45u
xsepn ecgp ecg thp vss sg13_hv_nmos w=1u l=0.45u
xsepp ecgp ecgb thp avdd sg13_hv_pmos w=1u l=0.45u
xsfnn tapn ecgb thn vss sg13_hv_nmos w=1u l=0.45u
xsfnp tapn ecg thn avdd sg13_hv_pmos w=1u l=0.45u
xsenn ecgn ecg thn vss sg13_hv_nmos w=1u l=0.45u
xsenp ecgn ecgb thn avdd sg13_hv_pmos w=1u l=0.45u

* tap decoupling, 0.2 us or less at every tap
xcvcm vcm vss cap_cmim w=36.5u l=36.5u
xcxp xp vss cap_cmim w=25.8u l=25.8u
xcxn xn vss cap_cmim w=25.8u l=25.8u
xcthp thp vss cap_cmim w=25.8u l=25.8u
xcthn thn vss cap_cmim w=25.8u l=25.8u
.ends
