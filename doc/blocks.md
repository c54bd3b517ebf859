# Blocks, ports and levels

This page is the contract between the cells. Every block is one subcircuit in cells/, fed from `vcc` and `vss`, with its tails mirrored from the bias line `nb`.

## Levels

Levels are counted down from VCC. Vbe of npn13G2 near 0.7 mA reads 0.92 V at -20 C, 0.86 V at 27 C and 0.80 V at 85 C (measured with self-heating on).

| Level | Where | Value |
|---|---|---|
| L0 | loads, CML outputs, upper-level CML inputs | VCC to VCC - 0.45 V |
| L1 | follower outputs, hold node, lower-level CML inputs, clocks | one Vbe below L0 |
| L2 | emitters of pairs driven from L1 | two Vbe below L0 |

CML logic swings 300 mV per side: high is VCC, low is VCC - 0.3 V at L0, and one Vbe lower at L1. A CML gate or latch has its upper pairs at L0 and its lower pair at L1.

## Bias

efold_bias mirrors IREF (100 uA into the pin) onto `nb`, the gate of the unit sink. The unit sink is `sg13_hv_nmos w=10u l=1u ng=2` and carries 100 uA; a tail of N x 100 uA is that device with m=N, since the kit scales MOS mismatch with 1/sqrt(m l w) and one instance then draws the spread of N units (the ladder sinks of efold_lsink rely on this). The folder tails are four separate units of twice that size (w=20u ng=4, 200 uA) because they are drawn, and the extraction gives every drawn finger its own draw. Two cascode base levels come from IREF times rppd resistors, so they track the resistor corner.

The sinks that set full scale and gain (the fine and coarse ladder sinks and the T/H pair tails) hang on `nbq`, a copy of `nb` filtered in efold_bias, because `nb` carries several percent of the supply ripple at 100 MHz. A sink may use `nbq` only if its drain stays still at AC, either under a cascode on `vcasq` (or the T/H's own `vcot`) or, for the T/H input tail, on the source's common mode. The note on supply rejection in doc/ gives the reasons.

| Net | Value | Used by |
|---|---|---|
| nb | gate of the 100 uA unit sink (about 1.06 V at typical) | every tail and sink |
| vcas | VCC - 0.5 V | T/H pull-down cascodes |
| vcasf | VCC - 0.5 V | folder cascodes |
| nbq | `nb` through 50 kOhm, about 0.6 MHz pole | ladder sinks (efold_lsink), T/H tails |
| vcasq | one Vbe under `vcasf`, held at AC by an RC low-pass | cascodes of the fine and coarse ladder sinks |

## Clocks

All clocks from efold_clk are differential at L1 (high VCC - Vbe, low 0.3 V lower per side), with edges near 20 ps.

| Net | High (p above n) means | Used by |
|---|---|---|
| thp, thn | hold | efold_th |
| cmp, cmn | master latches of the comparators transparent, slaves holding | comparator latches |
| ofp, ofn | master latches of the output flip-flops transparent, slaves holding | efold_enc |

The sample is taken at the rising edge of CLKP - CLKN, which starts the hold phase. The comparator masters are transparent during hold and latch after it ends. efold_clk feeds their tree through two RC-loaded CML stages, so they latch 31 ps after the T/H returns to track at tt, 36 ps at slow and 27 ps at fast. The drawn folder and ring are still settling at the end of hold, and the next track value needs 45 ps or more to reach their preamp outputs, so the latch falls between the two, as the design review asked for the track edge as seen at the preamps. The note on the latch instant in doc/ gives the measured ENOB against the latch instant on the extracted core. The slaves pass the decision during track. The output flip-flops load on the same phase one cycle later, so D[3:0] and OTR change just after the falling edge of CLKP and are captured by the host at the rising edge of CLKP, two cycles after the sample. The ramp bench reads the pins at that edge and prints the least time from a pin change to the edge and from the edge to the next change. Each must be at least 50 ps at every corner, a bound of this project rather than of the specification, so that the host's capture flip-flops and clock skew have room.

## Signal chain

| Block | Ports | Levels |
|---|---|---|
| efold_bias | iref nb nbq vcas vcasf vcasq vcc vss | |
| efold_clk | clkp clkn thp thn cmp cmn ofp ofn nb vcc vss | CLKP/CLKN at VCC - 0.3 V common mode, 600 mV p-p differential |
| efold_th | vinp vinn thp thn outp outn nb nbq vcas vcc vss | in: VCC - 1.3 V common mode, +-400 mV differential full scale; out: L0, differential gain 0.75 |
| efold_fold | inp inn ap an bp bn nb sp sn vcasf vcasq vcc vss | in: T/H output; out: folder A and B at L0; sp, sn: ladder cascode emitters |
| efold_lsink | sp sn nbq vss | the two 4 mA ladder sinks |
| efold_interp | ap an bp bn f0p f0n f1p f1n f2p f2n f3p f3n vss | rppd ring, eight taps |
| efold_preamp | inp inn outp outn nb vcc vss | in and out at L0, gain 4 to 5, 0.5 mA |
| efold_latch | dp dn ckp ckn qp qn nb vcc vss | d and q at L0, clock at L1; transparent while ckp > ckn |
| efold_and | ap an bp bn yp yn nb vcc vss | a at L0 (upper), b at L1 (lower), y at L0; y = a AND b |
| efold_xor | ap an bp bn yp yn nb vcc vss | a at L0 (upper), b at L1 (lower), y at L0; y = a XOR b |
| efold_coarse | inp inn cp cn dp dn gp gn hp hn cmp cmn nb nbq vcasf vcasq vcc vss | in: T/H output; out: coarse comparator slave outputs at L0 |
| efold_enc | t0p t0n t1p t1n t2p t2n t3p t3n cp cn dp dn gp gn hp hn ofp ofn d3p d3n d2p d2n d1p d1n d0p d0n otrp otrn nb vcc vss | in: comparator slave outputs at L0; out: CML pins, each loaded by 50 fF |

## Polarities and thresholds

Every differential pair of nets is positive (p above n) for a logic 1. Input Vid = VINP - VINN. The T/H output is outp - outn = 0.75 x Vid, so one LSB (50 mV) is 37.5 mV there.

| Signal | Source | 1 for Vid in (mV) | Crossings (mV) |
|---|---|---|---|
| T0 (f0) | ring, A - B | -350 to -150, +50 to +250 | -350 up, -150 down, +50 up, +250 down |
| T1 (f1, folder A) | folder A | -300 to -100, +100 to +300 | -300 up, -100 down, +100 up, +300 down |
| T2 (f2) | ring, A + B | -250 to -50, +150 to +350 | -250 up, -50 down, +150 up, +350 down |
| T3 (f3, folder B) | folder B | below -400, -200 to 0, above +200 up to +400 | -400 down, -200 up, 0 down, +200 up, +400 down |
| d | coarse | above -100 | |
| c | coarse | above +100 | |
| h | coarse | above -300 | |
| g | coarse | above +300 | |

Outside its crossings a folder output saturates, with the sign that the table gives.

The encoder forms b2 = T3, b1 = T1 xor T3, b0 = T0 xor T2 xor b1, the MSB e = (not T3 + c) d, and the over-range terms hi = g (not T3) and lo = (not h) T3. D[3:0] is 1111 when hi, 0000 when lo, and {e, b2, b1, b0} otherwise, and OTR = hi + lo. As Vid rises the fine code s = T3 T2 T1 T0 runs 0000, 0001, 0011, 0111, 1111, 1110, 1100, 1000 and repeats.

## Floorplan and wire loads

The macro is about 400 x 350 um. The signal flows left to right along the differential axis, with every P net above the axis and its N partner mirrored below it.

```
 y (um)
 350 +---------+-----------------+---+------+---------+
     |         |  efold_coarse   | l |      |         |
     |         |  offset ladders,| a |      |         |
 250 |         |  4 preamps      | t |      |  efold_ |
     | efold_  +-----------------+ c +------+  enc,   |
     | th      |  core: ladders, | h | efold|  output |
VINP |  ->     |  folders A, B,  |   | _clk | flip-   | D[3:0],
VINN |         |  ring, 4 fine   | r |      | flops   | OTR
     |         |  preamps        | o +------+         |
     |         |                 | w |      |         |
   0 +---------+-----------------+---+------+---------+
     0        100               250 280    330       400  x (um)
```

The latch row holds the sixteen comparator latches (eight masters, eight slaves) in one column, so the comparator clock runs its whole height. efold_clk sits between the latch row and the encoder, in the middle of the height, and the CLKP/CLKN pins enter there from the top edge. efold_bias sits under efold_clk.

Each net between blocks carries a capacitor of 0.1 fF/um of its estimated length on each side, in the level that joins the blocks. The T/H clock runs from efold_clk across the core to the switches at the right edge of the T/H, about 200 um, which is longer than the 150 um first estimated, so it carries 20 fF.

| Net | Between | Length (um) | Load a side | Level |
|---|---|---|---|---|
| shp, shn | T/H output to ladder and coarse followers | 150 | 15 fF | efold_front |
| sp, sn | ladder cascode emitters to the ladder sinks | 20 | 2 fF | efold_front |
| ap, an, bp, bn | folder outputs to ring | 40 | 4 fF | efold_front |
| f0 to f3 | ring taps to fine preamps | 40 | 4 fF | efold_front |
| p0 to p3 | fine preamps to master latches | 80 | 8 fF | efold_front |
| ag, ac, ad, ah | coarse preamps to their master latches | 80 | 8 fF | efold_coarse |
| cmp, cmn | comparator clock along the latch row | 350 | 35 fF | efold_front |
| thp, thn | T/H clock | 200 | 20 fF | efold_front |
| t0 to t3, c, d, g, h | slave outputs to encoder | 100 | 10 fF | efold_front |
| ofp, ofn | output flip-flop clock | 250 | 25 fF | efold_back |
| D[3:0], OTR | encoder to pins | 100 | 10 fF, plus the 50 fF pin load of the bench | efold_back |

The ladder sinks (efold_lsink) sit against the foot of the two ladders, just outside the drawn folder. They carry DC only, so they are not drawn with the core. Their vss strap must stay well under 1 ohm, because the ladder current sets full scale and a source drop of tens of mV on these sinks moves it by percent.

The coarse preamps and their latches are both inside efold_coarse, so that block carries its own preamp-to-latch estimate. When a block is drawn, the extraction of its own nets replaces any estimate inside it, while the nets between blocks keep theirs.

## Netlist hierarchy

| Subcircuit | Contents | Used by |
|---|---|---|
| efold_front | efold_th, efold_fold, efold_lsink, efold_interp, four efold_preamp, eight fine comparator latches, efold_coarse, and the wire loads of their nets | efold_top, the dnl, psrr, bw, droop and skew benches, and the model bench's levels, noise, step and supply decks |
| efold_back | efold_enc with its clock and pin wire loads | efold_top, and the logic and skew benches |
| efold_top | efold_bias, efold_clk, efold_front, efold_back | ramp, ramp5g, sine and power benches, and the agreement bench's two transistor sines |

The skew bench joins efold_front and efold_back itself because it feeds the comparator and flip-flop clocks from a second efold_clk. The model bench's clock deck loads efold_clk with an efold_th and latch instances of its own and estimated wire instead of efold_front, and is on the pending list for it.

## Changes from the plan

The MSB gate e = (not T3 + c) d and the over-range gates hi and lo sit in efold_enc, not in efold_coarse as the plan's block diagram shows. They need T3 from the fine comparators and share the output flip-flops' timing, so placing them beside the XOR gates keeps every gate input at the same logic level and one wire from its source.

efold_th makes its own cascode base at VCC - 0.35 V instead of using `vcas` (VCC - 0.6 V), because `vcas` left its input and output pairs near 0.2 V Vce on ±800 mV inputs. It also shifts the T/H clocks down by 0.3 V through resistors, which draws 0.5 mA from each clock line of efold_clk.

The two ladder sinks sit in efold_lsink, a block that the plan does not name, rather than in efold_fold. Drawn inside the folder, each 5 um finger became a device of its own in the extraction, and those 160 PSP instances cost about a fifth of the CPU of every converter bench. They carry DC only, so the extraction has nothing to add for them, and one instance of m=40 a side keeps the mismatch of forty units. Their cascodes stay in the folder at the ladder foot.

The 14 uA bleeds that keep the idle pairs of every CML latch and gate conducting are rhigh resistors of 160 kOhm to vss rather than nMOS sinks on `nb`. Their current needs no accuracy, and as 222 PSP instances they cost about 7 % of the CPU of every converter transient (see the note on the CI budget in doc/).

The whole-converter benches start from an operating point reached by a sweep of temperature (benches/tempstart.py), because the direct operating point of efold_top is not dependable. The note on the operating point in doc/ gives the cause.
