* efold_latch: CML D latch, transparent while ckp > ckn
.subckt efold_latch dp dn ckp ckn qp qn nb vcc vss

* loads, 600 ohm for 300 mV at 0.5 mA
xrp vcc qp vss rppd w=1u l=2.05u
xrn vcc qn vss rppd w=1u l=2.05u

* track pair, Nx=1 for the least load on the driver
xqtp qn dp et vss npn13G2 Nx=1
xqtn qp dn et vss npn13G2 Nx=1

* hold pair, Nx=1 like the track pair
xqhp qn qp eh vss npn13G2 Nx=1
xqhn qp qn eh vss npn13G2 Nx=1

* clock pair at L1, Nx=1 for the least clock load
xqcp et ckp es vss npn13G2 Nx=1
xqcn eh ckn es vss npn13G2 Nx=1

* Bleed 14 uA from the idle pair. The npn13G2 self-heating network
* stalls the solver when a device carries no current at all. A 160k rhigh
* resistor to VSS carries it: the bleed needs no accuracy (9 to 21 uA over the
* corners), and an nMOS sink here cost the simulator several times as much.
xrbt et vss vss rhigh w=0.5u l=49u
xrbh eh vss vss rhigh w=0.5u l=49u

* 0.5 mA tail so the hold pair regenerates within half a 4 GHz period
xms es nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5 as=1.5p ad=1.5p ps=11.2u pd=11.2u

* The outputs stay at L0 with no followers. A latch that drives a lower level
* (the encoder gates) gets its followers in the block that needs them.
.ends efold_latch
