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

.control
* Each point first finds the input at which its comparator input crosses zero, within
* 80 mV of the nominal threshold. Mismatch moves the threshold, and away from it the
* folder and preamp gains, which follow VCC through their tails, would multiply the
* comparator input's own offset and read as supply coupling that no decision sees.
* The search sweeps up from the nominal input, and down instead when the comparator
* input shows the crossing lies below. Both sweeps start two steps short of the nominal
* input, near the nodesets of the operating point, because a start far from them can
* fail to converge, and because meas misses a crossing in a sweep's first interval.
* Then the gain from VCC and from the input to that comparator input, at 100 MHz.
* Each ac solves its own operating point, so no op runs before it.
alter vsrcp dc = -0.1750
dc vsrcp -0.1790 -0.1350 0.002
let compin = v(xfront.p0p)-v(xfront.p0n)
let below = compin[2]
if below >= 0
  dc vsrcp -0.1710 -0.2150 -0.002
  let compin = v(xfront.p0p)-v(xfront.p0n)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p0p)-v(xfront.p0n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p0p)-v(xfront.p0n))
echo "point t0 -0.350 $supply $&gain $found"
destroy all

alter vsrcp dc = -0.0750
dc vsrcp -0.0790 -0.0350 0.002
let compin = v(xfront.p0p)-v(xfront.p0n)
let below = -1 * compin[2]
if below >= 0
  dc vsrcp -0.0710 -0.1150 -0.002
  let compin = v(xfront.p0p)-v(xfront.p0n)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p0p)-v(xfront.p0n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p0p)-v(xfront.p0n))
echo "point t0 -0.150 $supply $&gain $found"
destroy all

alter vsrcp dc = 0.0250
dc vsrcp 0.0210 0.0650 0.002
let compin = v(xfront.p0p)-v(xfront.p0n)
let below = compin[2]
if below >= 0
  dc vsrcp 0.0290 -0.0150 -0.002
  let compin = v(xfront.p0p)-v(xfront.p0n)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p0p)-v(xfront.p0n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p0p)-v(xfront.p0n))
echo "point t0 0.050 $supply $&gain $found"
destroy all

alter vsrcp dc = 0.1250
dc vsrcp 0.1210 0.1650 0.002
let compin = v(xfront.p0p)-v(xfront.p0n)
let below = -1 * compin[2]
if below >= 0
  dc vsrcp 0.1290 0.0850 -0.002
  let compin = v(xfront.p0p)-v(xfront.p0n)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p0p)-v(xfront.p0n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p0p)-v(xfront.p0n))
echo "point t0 0.250 $supply $&gain $found"
destroy all

alter vsrcp dc = -0.1500
dc vsrcp -0.1540 -0.1100 0.002
let compin = v(xfront.p1p)-v(xfront.p1n)
let below = compin[2]
if below >= 0
  dc vsrcp -0.1460 -0.1900 -0.002
  let compin = v(xfront.p1p)-v(xfront.p1n)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p1p)-v(xfront.p1n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p1p)-v(xfront.p1n))
echo "point t1 -0.300 $supply $&gain $found"
destroy all

alter vsrcp dc = -0.0500
dc vsrcp -0.0540 -0.0100 0.002
let compin = v(xfront.p1p)-v(xfront.p1n)
let below = -1 * compin[2]
if below >= 0
  dc vsrcp -0.0460 -0.0900 -0.002
  let compin = v(xfront.p1p)-v(xfront.p1n)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p1p)-v(xfront.p1n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p1p)-v(xfront.p1n))
echo "point t1 -0.100 $supply $&gain $found"
destroy all

alter vsrcp dc = 0.0500
dc vsrcp 0.0460 0.0900 0.002
let compin = v(xfront.p1p)-v(xfront.p1n)
let below = compin[2]
if below >= 0
  dc vsrcp 0.0540 0.0100 -0.002
  let compin = v(xfront.p1p)-v(xfront.p1n)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p1p)-v(xfront.p1n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p1p)-v(xfront.p1n))
echo "point t1 0.100 $supply $&gain $found"
destroy all

alter vsrcp dc = 0.1500
dc vsrcp 0.1460 0.1900 0.002
let compin = v(xfront.p1p)-v(xfront.p1n)
let below = -1 * compin[2]
if below >= 0
  dc vsrcp 0.1540 0.1100 -0.002
  let compin = v(xfront.p1p)-v(xfront.p1n)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p1p)-v(xfront.p1n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p1p)-v(xfront.p1n))
echo "point t1 0.300 $supply $&gain $found"
destroy all

alter vsrcp dc = -0.1250
dc vsrcp -0.1290 -0.0850 0.002
let compin = v(xfront.p2p)-v(xfront.p2n)
let below = compin[2]
if below >= 0
  dc vsrcp -0.1210 -0.1650 -0.002
  let compin = v(xfront.p2p)-v(xfront.p2n)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p2p)-v(xfront.p2n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p2p)-v(xfront.p2n))
echo "point t2 -0.250 $supply $&gain $found"
destroy all

alter vsrcp dc = -0.0250
dc vsrcp -0.0290 0.0150 0.002
let compin = v(xfront.p2p)-v(xfront.p2n)
let below = -1 * compin[2]
if below >= 0
  dc vsrcp -0.0210 -0.0650 -0.002
  let compin = v(xfront.p2p)-v(xfront.p2n)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p2p)-v(xfront.p2n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p2p)-v(xfront.p2n))
echo "point t2 -0.050 $supply $&gain $found"
destroy all

alter vsrcp dc = 0.0750
dc vsrcp 0.0710 0.1150 0.002
let compin = v(xfront.p2p)-v(xfront.p2n)
let below = compin[2]
if below >= 0
  dc vsrcp 0.0790 0.0350 -0.002
  let compin = v(xfront.p2p)-v(xfront.p2n)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p2p)-v(xfront.p2n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p2p)-v(xfront.p2n))
echo "point t2 0.150 $supply $&gain $found"
destroy all

alter vsrcp dc = 0.1750
dc vsrcp 0.1710 0.2150 0.002
let compin = v(xfront.p2p)-v(xfront.p2n)
let below = -1 * compin[2]
if below >= 0
  dc vsrcp 0.1790 0.1350 -0.002
  let compin = v(xfront.p2p)-v(xfront.p2n)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p2p)-v(xfront.p2n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p2p)-v(xfront.p2n))
echo "point t2 0.350 $supply $&gain $found"
destroy all

alter vsrcp dc = -0.1000
dc vsrcp -0.1040 -0.0600 0.002
let compin = v(xfront.p3p)-v(xfront.p3n)
let below = compin[2]
if below >= 0
  dc vsrcp -0.0960 -0.1400 -0.002
  let compin = v(xfront.p3p)-v(xfront.p3n)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p3p)-v(xfront.p3n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p3p)-v(xfront.p3n))
echo "point t3 -0.200 $supply $&gain $found"
destroy all

alter vsrcp dc = 0.0000
dc vsrcp -0.0040 0.0400 0.002
let compin = v(xfront.p3p)-v(xfront.p3n)
let below = -1 * compin[2]
if below >= 0
  dc vsrcp 0.0040 -0.0400 -0.002
  let compin = v(xfront.p3p)-v(xfront.p3n)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p3p)-v(xfront.p3n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p3p)-v(xfront.p3n))
echo "point t3 0.000 $supply $&gain $found"
destroy all

alter vsrcp dc = 0.1000
dc vsrcp 0.0960 0.1400 0.002
let compin = v(xfront.p3p)-v(xfront.p3n)
let below = compin[2]
if below >= 0
  dc vsrcp 0.1040 0.0600 -0.002
  let compin = v(xfront.p3p)-v(xfront.p3n)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p3p)-v(xfront.p3n))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.p3p)-v(xfront.p3n))
echo "point t3 0.200 $supply $&gain $found"
destroy all

alter vsrcp dc = -0.0500
dc vsrcp -0.0540 -0.0100 0.002
let compin = v(xfront.xcoarse.ad2)-v(xfront.xcoarse.ad1)
let below = compin[2]
if below >= 0
  dc vsrcp -0.0460 -0.0900 -0.002
  let compin = v(xfront.xcoarse.ad2)-v(xfront.xcoarse.ad1)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.xcoarse.ad2)-v(xfront.xcoarse.ad1))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.xcoarse.ad2)-v(xfront.xcoarse.ad1))
echo "point d -0.100 $supply $&gain $found"
destroy all

alter vsrcp dc = 0.0500
dc vsrcp 0.0460 0.0900 0.002
let compin = v(xfront.xcoarse.ac2)-v(xfront.xcoarse.ac1)
let below = compin[2]
if below >= 0
  dc vsrcp 0.0540 0.0100 -0.002
  let compin = v(xfront.xcoarse.ac2)-v(xfront.xcoarse.ac1)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.xcoarse.ac2)-v(xfront.xcoarse.ac1))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.xcoarse.ac2)-v(xfront.xcoarse.ac1))
echo "point c 0.100 $supply $&gain $found"
destroy all

alter vsrcp dc = -0.1500
dc vsrcp -0.1540 -0.1100 0.002
let compin = v(xfront.xcoarse.ah2)-v(xfront.xcoarse.ah1)
let below = compin[2]
if below >= 0
  dc vsrcp -0.1460 -0.1900 -0.002
  let compin = v(xfront.xcoarse.ah2)-v(xfront.xcoarse.ah1)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.xcoarse.ah2)-v(xfront.xcoarse.ah1))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.xcoarse.ah2)-v(xfront.xcoarse.ah1))
echo "point h -0.300 $supply $&gain $found"
destroy all

alter vsrcp dc = 0.1500
dc vsrcp 0.1460 0.1900 0.002
let compin = v(xfront.xcoarse.ag2)-v(xfront.xcoarse.ag1)
let below = compin[2]
if below >= 0
  dc vsrcp 0.1540 0.1100 -0.002
  let compin = v(xfront.xcoarse.ag2)-v(xfront.xcoarse.ag1)
end
meas dc threshold when compin=0
let found = 2 * threshold
set found = "$&found"
alter vsrcp dc = $&threshold
alter @vcc[acmag] = 1
alter @vsrcp[acmag] = 0
ac lin 1 100meg 100meg
let gain = mag(v(xfront.xcoarse.ag2)-v(xfront.xcoarse.ag1))
set supply = "$&gain"
alter @vcc[acmag] = 0
alter @vsrcp[acmag] = 0.5
ac lin 1 100meg 100meg
let gain = mag(v(xfront.xcoarse.ag2)-v(xfront.xcoarse.ag1))
echo "point g 0.300 $supply $&gain $found"
destroy all
.endc
.end
