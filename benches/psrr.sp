* errfreefold: input-referred supply rejection at 100 MHz, T/H in track, each comparator input at its threshold

* supply and reference: host bandgap over an rppd resistor, ideal mirror into IREF
vcc vcc 0 dc {vdd} ac 0
vbg bandgap 0 1.2
xrref bandgap sense 0 rppd w=1u l=46.4u
vsense sense 0 0
vhost host 0 {vdd}
fref host iref vsense 1
.nodeset v(iref)=1.06 v(nb)=1.06 v(nbq)=1.06
xbias iref nb nbq vcas vcasf vcasq vcc 0 efold_bias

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

* front end with its wire loads
.include cells/efold_front.spice
xfront vinp vinn thp thn cmp cmn t0p t0n t1p t1n t2p t2n t3p t3n
+ cp cn dp dn gp gn hp hn nb nbq vcas vcasf vcasq vcc 0 efold_front

* keep each ac's operating point, for the residual
.option keepopinfo

.control
* Each point sits at the input where its comparator input crosses zero, within 80 mV of
* the nominal threshold. Mismatch moves the threshold, and away from it the folder and
* preamp gains, which follow VCC through their tails, would multiply the comparator
* input's own offset and read as supply coupling that no decision sees.
* tempstart.py finds each zero, zero(v(A)-v(B), NOMINAL, WINDOW) in vsrcp, on one DC
* sweep of the input and starts the point's operating point from that sweep there. A
* start far from it can fail to converge, or land the holding slave latches in the
* other state, at the cost of a minute of gmin stepping.
* Then the gain from VCC and from the input to that comparator input, at 100 MHz.
* Each ac solves its own operating point, so no op runs before it. The comparator
* input at that operating point (residual) shows that it landed on the sweep.
alter vsrcp dc = zero(v(xfront.p0p)-v(xfront.p0n), -0.1750, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p0p)-v(xfront.p0n))
set supply = "$&gain"
let residual = op1.v(xfront.p0p)-op1.v(xfront.p0n)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p0p)-v(xfront.p0n))
echo "point t0 -0.350 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.p0p)-v(xfront.p0n), -0.0750, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p0p)-v(xfront.p0n))
set supply = "$&gain"
let residual = op1.v(xfront.p0p)-op1.v(xfront.p0n)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p0p)-v(xfront.p0n))
echo "point t0 -0.150 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.p0p)-v(xfront.p0n), 0.0250, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p0p)-v(xfront.p0n))
set supply = "$&gain"
let residual = op1.v(xfront.p0p)-op1.v(xfront.p0n)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p0p)-v(xfront.p0n))
echo "point t0 0.050 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.p0p)-v(xfront.p0n), 0.1250, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p0p)-v(xfront.p0n))
set supply = "$&gain"
let residual = op1.v(xfront.p0p)-op1.v(xfront.p0n)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p0p)-v(xfront.p0n))
echo "point t0 0.250 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.p1p)-v(xfront.p1n), -0.1500, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p1p)-v(xfront.p1n))
set supply = "$&gain"
let residual = op1.v(xfront.p1p)-op1.v(xfront.p1n)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p1p)-v(xfront.p1n))
echo "point t1 -0.300 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.p1p)-v(xfront.p1n), -0.0500, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p1p)-v(xfront.p1n))
set supply = "$&gain"
let residual = op1.v(xfront.p1p)-op1.v(xfront.p1n)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p1p)-v(xfront.p1n))
echo "point t1 -0.100 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.p1p)-v(xfront.p1n), 0.0500, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p1p)-v(xfront.p1n))
set supply = "$&gain"
let residual = op1.v(xfront.p1p)-op1.v(xfront.p1n)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p1p)-v(xfront.p1n))
echo "point t1 0.100 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.p1p)-v(xfront.p1n), 0.1500, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p1p)-v(xfront.p1n))
set supply = "$&gain"
let residual = op1.v(xfront.p1p)-op1.v(xfront.p1n)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p1p)-v(xfront.p1n))
echo "point t1 0.300 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.p2p)-v(xfront.p2n), -0.1250, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p2p)-v(xfront.p2n))
set supply = "$&gain"
let residual = op1.v(xfront.p2p)-op1.v(xfront.p2n)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p2p)-v(xfront.p2n))
echo "point t2 -0.250 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.p2p)-v(xfront.p2n), -0.0250, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p2p)-v(xfront.p2n))
set supply = "$&gain"
let residual = op1.v(xfront.p2p)-op1.v(xfront.p2n)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p2p)-v(xfront.p2n))
echo "point t2 -0.050 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.p2p)-v(xfront.p2n), 0.0750, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p2p)-v(xfront.p2n))
set supply = "$&gain"
let residual = op1.v(xfront.p2p)-op1.v(xfront.p2n)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p2p)-v(xfront.p2n))
echo "point t2 0.150 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.p2p)-v(xfront.p2n), 0.1750, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p2p)-v(xfront.p2n))
set supply = "$&gain"
let residual = op1.v(xfront.p2p)-op1.v(xfront.p2n)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p2p)-v(xfront.p2n))
echo "point t2 0.350 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.p3p)-v(xfront.p3n), -0.1000, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p3p)-v(xfront.p3n))
set supply = "$&gain"
let residual = op1.v(xfront.p3p)-op1.v(xfront.p3n)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p3p)-v(xfront.p3n))
echo "point t3 -0.200 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.p3p)-v(xfront.p3n), 0.0000, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p3p)-v(xfront.p3n))
set supply = "$&gain"
let residual = op1.v(xfront.p3p)-op1.v(xfront.p3n)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p3p)-v(xfront.p3n))
echo "point t3 0.000 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.p3p)-v(xfront.p3n), 0.1000, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p3p)-v(xfront.p3n))
set supply = "$&gain"
let residual = op1.v(xfront.p3p)-op1.v(xfront.p3n)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p3p)-v(xfront.p3n))
echo "point t3 0.200 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.xcoarse.ad2)-v(xfront.xcoarse.ad1), -0.0500, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.xcoarse.ad2)-v(xfront.xcoarse.ad1))
set supply = "$&gain"
let residual = op1.v(xfront.xcoarse.ad2)-op1.v(xfront.xcoarse.ad1)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.xcoarse.ad2)-v(xfront.xcoarse.ad1))
echo "point d -0.100 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.xcoarse.ac2)-v(xfront.xcoarse.ac1), 0.0500, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.xcoarse.ac2)-v(xfront.xcoarse.ac1))
set supply = "$&gain"
let residual = op1.v(xfront.xcoarse.ac2)-op1.v(xfront.xcoarse.ac1)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.xcoarse.ac2)-v(xfront.xcoarse.ac1))
echo "point c 0.100 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.xcoarse.ah2)-v(xfront.xcoarse.ah1), -0.1500, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.xcoarse.ah2)-v(xfront.xcoarse.ah1))
set supply = "$&gain"
let residual = op1.v(xfront.xcoarse.ah2)-op1.v(xfront.xcoarse.ah1)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.xcoarse.ah2)-v(xfront.xcoarse.ah1))
echo "point h -0.300 $supply $&gain $found $residual"
destroy all

alter vsrcp dc = zero(v(xfront.xcoarse.ag2)-v(xfront.xcoarse.ag1), 0.1500, 0.04)
let found = 2 * @vsrcp[dc]
set found = "$&found"
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.xcoarse.ag2)-v(xfront.xcoarse.ag1))
set supply = "$&gain"
let residual = op1.v(xfront.xcoarse.ag2)-op1.v(xfront.xcoarse.ag1)
set residual = "$&residual"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.xcoarse.ag2)-v(xfront.xcoarse.ag1))
echo "point g 0.300 $supply $&gain $found $residual"
destroy all
.endc
.end
