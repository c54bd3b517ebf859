* efold_bias: IREF mirror and cascode base levels
.subckt efold_bias iref nb vcas vcasf vcc vss

* reference diode, one unit (100 uA at Vgs near 1.0 V)
xm0 iref iref vss vss sg13_hv_nmos w=10u l=1u ng=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* gate line filter, so host noise on IREF stays off every tail
xrf iref nb vss rppd w=1u l=38u
xcf nb vss cap_cmim w=30u l=30u

* vcas = VCC - 0.6 V: 500 uA from five units through 1.2k, so the drop tracks IREF x R
xrcas vcc vcas vss rppd w=2u l=8.2u
xmcas vcas nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* vcasf = VCC - 0.5 V for the folder cascodes, 500 uA through 1.0k
xrcasf vcc vcasf vss rppd w=2u l=6.8u
xmcasf vcasf nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 as=1.5p ad=1.5p ps=11.2u pd=11.2u
.ends efold_bias
