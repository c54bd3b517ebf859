* errfreefold: input-referred supply rejection at 100 MHz, T/H in track, each comparator input at its threshold

* supply and reference: host bandgap over an rppd resistor, ideal mirror into IREF
vcc vcc 0 dc {vdd} ac 0
vbg bandgap 0 1.2
xrref bandgap sense 0 rppd w=1u l=46.4u
vsense sense 0 0
vhost host 0 {vdd}
fref host iref vsense 1
xbias iref nb vcas vcasf vcc 0 efold_bias

* static clocks at L1, hung from VCC as the clock followers are: T/H tracking, masters transparent, slaves holding
* An ideal source straight on a clock net stalls the operating point, so each goes through 50 ohm.
vthp vcc thps 1.18
vthn vcc thns 0.88
vcmp vcc cmps 0.88
vcmn vcc cmns 1.18
rthp thps thp 50
rthn thns thn 50
rcmp cmps cmp 50
rcmn cmns cmn 50

* input: vid = 2 x v(srcp, cm), 50 ohm a side
vcm cm 0 {vdd-1.3}
vsrcp srcp cm dc 0 ac 0
esrcn srcn cm srcp cm -1
rsrcp srcp vinp 50
rsrcn srcn vinn 50

* front end
xth vinp vinn thp thn shp shn nb vcas vcc 0 efold_th
xfold shp shn ap an bp bn nb vcasf vcc 0 efold_fold
xring ap an bp bn f0p f0n f1p f1n f2p f2n f3p f3n 0 efold_interp
xpre0 f0p f0n p0p p0n nb vcc 0 efold_preamp
xpre1 f1p f1n p1p p1n nb vcc 0 efold_preamp
xpre2 f2p f2n p2p p2n nb vcc 0 efold_preamp
xpre3 f3p f3n p3p p3n nb vcc 0 efold_preamp
xcoarse shp shn cp cn dp dn gp gn hp hn cmp cmn nb vcasf vcc 0 efold_coarse

* fine comparators; the slaves load the masters as in the converter
xm0 p0p p0n cmp cmn m0p m0n nb vcc 0 efold_latch
xs0 m0p m0n cmn cmp t0p t0n nb vcc 0 efold_latch
xm1 p1p p1n cmp cmn m1p m1n nb vcc 0 efold_latch
xs1 m1p m1n cmn cmp t1p t1n nb vcc 0 efold_latch
xm2 p2p p2n cmp cmn m2p m2n nb vcc 0 efold_latch
xs2 m2p m2n cmn cmp t2p t2n nb vcc 0 efold_latch
xm3 p3p p3n cmp cmn m3p m3n nb vcc 0 efold_latch
xs3 m3p m3n cmn cmp t3p t3n nb vcc 0 efold_latch

.control
* one operating point a threshold, then the gain from VCC and from the input to that comparator input
alter vsrcp dc = -0.1750
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(p0p)-v(p0n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(p0p)-v(p0n))
echo "point t0 -0.350 $supply $&gain"
destroy all

alter vsrcp dc = -0.0750
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(p0p)-v(p0n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(p0p)-v(p0n))
echo "point t0 -0.150 $supply $&gain"
destroy all

alter vsrcp dc = 0.0250
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(p0p)-v(p0n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(p0p)-v(p0n))
echo "point t0 0.050 $supply $&gain"
destroy all

alter vsrcp dc = 0.1250
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(p0p)-v(p0n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(p0p)-v(p0n))
echo "point t0 0.250 $supply $&gain"
destroy all

alter vsrcp dc = -0.1500
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(p1p)-v(p1n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(p1p)-v(p1n))
echo "point t1 -0.300 $supply $&gain"
destroy all

alter vsrcp dc = -0.0500
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(p1p)-v(p1n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(p1p)-v(p1n))
echo "point t1 -0.100 $supply $&gain"
destroy all

alter vsrcp dc = 0.0500
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(p1p)-v(p1n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(p1p)-v(p1n))
echo "point t1 0.100 $supply $&gain"
destroy all

alter vsrcp dc = 0.1500
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(p1p)-v(p1n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(p1p)-v(p1n))
echo "point t1 0.300 $supply $&gain"
destroy all

alter vsrcp dc = -0.1250
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(p2p)-v(p2n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(p2p)-v(p2n))
echo "point t2 -0.250 $supply $&gain"
destroy all

alter vsrcp dc = -0.0250
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(p2p)-v(p2n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(p2p)-v(p2n))
echo "point t2 -0.050 $supply $&gain"
destroy all

alter vsrcp dc = 0.0750
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(p2p)-v(p2n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(p2p)-v(p2n))
echo "point t2 0.150 $supply $&gain"
destroy all

alter vsrcp dc = 0.1750
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(p2p)-v(p2n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(p2p)-v(p2n))
echo "point t2 0.350 $supply $&gain"
destroy all

alter vsrcp dc = -0.1000
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(p3p)-v(p3n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(p3p)-v(p3n))
echo "point t3 -0.200 $supply $&gain"
destroy all

alter vsrcp dc = 0.0000
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(p3p)-v(p3n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(p3p)-v(p3n))
echo "point t3 0.000 $supply $&gain"
destroy all

alter vsrcp dc = 0.1000
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(p3p)-v(p3n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(p3p)-v(p3n))
echo "point t3 0.200 $supply $&gain"
destroy all

alter vsrcp dc = -0.0500
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xcoarse.ad2)-v(xcoarse.ad1))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xcoarse.ad2)-v(xcoarse.ad1))
echo "point d -0.100 $supply $&gain"
destroy all

alter vsrcp dc = 0.0500
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xcoarse.ac2)-v(xcoarse.ac1))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xcoarse.ac2)-v(xcoarse.ac1))
echo "point c 0.100 $supply $&gain"
destroy all

alter vsrcp dc = -0.1500
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xcoarse.ah2)-v(xcoarse.ah1))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xcoarse.ah2)-v(xcoarse.ah1))
echo "point h -0.300 $supply $&gain"
destroy all

alter vsrcp dc = 0.1500
op
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xcoarse.ag2)-v(xcoarse.ag1))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xcoarse.ag2)-v(xcoarse.ag1))
echo "point g 0.300 $supply $&gain"
destroy all

.endc
.end
