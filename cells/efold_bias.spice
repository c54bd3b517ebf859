* efold_bias: IREF mirror, quiet gate line and cascode base levels
.subckt efold_bias iref nb nbq vcas vcasf vcasq vcc vss

* reference diode, one unit (100 uA at Vgs near 1.0 V)
xm0 iref iref vss vss sg13_hv_nmos w=10u l=1u ng=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* gate line filter, so host noise on IREF stays off every tail
xrf iref nb vss rppd w=1u l=38u
xcf nb vss cap_cmim w=30u l=30u

* quiet gate line for the sinks that set full scale and gain
* nb carries several percent of the supply ripple at 100 MHz through the Cgd of
* the sinks whose drains follow VCC. Only sinks with a still drain may hang on nbq.
* 50k with the sinks' own Cgs (about 4 pF) and 1.35 pF puts the pole near 0.6 MHz.
xrq nb nbq vss rppd w=1u l=190u
xcq nbq vss cap_cmim w=30u l=30u

* vcas = VCC - 0.5 V for the T/H pull-down cascodes: 500 uA from five units through 1.0k
* At 0.6 V the cascode reached 1.5007 V Vce at ss, wcs, 3.6 V and -20 C, on the hold
* edge after a +-800 mV input, where it carries 2 mA under a follower base near VCC.
xrcas vcc vcas vss rppd w=2u l=6.8u
xmcas vcas nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* vcasf = VCC - 0.5 V for the folder cascodes, 500 uA through 1.0k
xrcasf vcc vcasf vss rppd w=2u l=6.8u
xmcasf vcasf nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* vcasq, one Vbe under vcasf and held at AC, for the ladder sink cascodes
* The base follows VCC at DC, so the cascodes keep their Vce over 3.0 to 3.6 V.
* 50k and 2.4 pF leave about 1.3 % of the ripple at 100 MHz.
xrcq vcasf vcasqf vss rppd w=1u l=190u
xccq vcasqf vss cap_cmim w=40u l=40u
* Nx=10 keeps its thermal resistance at 1.4 kK/W. At Nx=1 (11 kK/W) and at Nx=4 (3.3 kK/W)
* its self-heating network stalled the converter's operating point at ff and 3.6 V for
* some mismatch draws. Its Vbe at 200 uA is 60 mV under that of Nx=1, and vcasq sets the
* ladder sinks' drains, whose current sets full scale, so 300 ohm in the emitter takes
* the 60 mV back (folder crossings at tt 1.23 mV with it, 2.04 mV without).
xqcq vcc vcasqf vcasqe vss npn13G2 Nx=10
xrqe vcasqe vcasq vss rppd w=2u l=2.2u
* 200 uA, enough for the base currents of six cascodes
xmcq vcasq nbq vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 as=1.5p ad=1.5p ps=11.2u pd=11.2u
.ends efold_bias
