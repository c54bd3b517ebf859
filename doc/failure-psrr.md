# Supply rejection of the front end

## How the supply is kept out

The currents that set full scale and gain no longer hang on `nb`. efold_bias filters `nb` into a quiet gate line `nbq` (50 kOhm into the sinks' own gate capacitance and 1.35 pF, a pole near 0.6 MHz), and only sinks whose drains stay still at AC may use it:

| Sink | Drain held by |
|---|---|
| fine ladder sinks (efold_fold, 2 x 4 mA) | npn13G2 cascode, base `vcasq` |
| coarse ladder sinks (efold_coarse, 2 x 0.8 mA) | npn13G2 cascode, base `vcasq` |
| T/H output pair tail (efold_th, 3 mA) | npn13G2 cascode, base `vcot` |
| T/H input pair tail (efold_th, 4 mA) | the source's common mode, on its own line `nbi` filtered from `nbq` |
| followers that drive `vcasq` and `vcot` | their own emitters |

`vcasq` (one Vbe under `vcasf`) and `vcot` (0.75 V and one Vbe under VCC) follow VCC at DC, so every cascode keeps its Vce over 3.0 to 3.6 V. Each is an emitter follower whose base sits behind 50 kOhm and 2.4 pF to VSS, so at 100 MHz the base carries about 1 % of the ripple. A base at a fixed level would hold better but takes the ladder cascode from 0.3 V to 1.5 V Vce over the supply range.

Every other sink stays on `nb`, which still carries about 7 % of the ripple at 100 MHz. That moves the folder, preamp and latch tails, but each of those only scales a signal whose zero crossing is the decision, so it does not move a threshold.

Folder A's balancing pair puts eight more collectors on `eap` than on `ean`. A dummy of that pair on `ean`, running on a 28 uA bleed, evens out the two cascode emitters. The 28 uA is matched by a second bleed in the balancing pair's tail, so folder A's two sides keep equal currents.

## How the bench measures it

The psrr bench sets the input at each of the 19 thresholds in turn, with the T/H tracking and the comparator masters transparent, and takes the gain from VCC and from the input to that comparator's input at 100 MHz. Under mismatch the nominal input leaves the comparator input at its own offset times the gain, and the folder and preamp gains follow VCC through their tails. The first cut read that product as supply coupling, although no decision sees it. Each point therefore sits where its comparator input crosses zero, up to 80 mV from the nominal value, and is measured there.

We find all 19 zeros on one DC sweep of the input, run in 5 mV steps from 0 V to both ends of the range, starting from the operating point that tempstart.py reaches by temperature. Each zero is interpolated from the four sweep points around it, which agrees with a 2 mV sweep to within 2 uV. The two ac analyses of a point then start from `.nodeset` lines taken from the sweep at that input, so every operating point lands on the sweep's branch, slave latches included. The comparator input at that operating point is printed with the point, and psrr_post.py fails any point more than 0.1 mV off zero (within 21 uV in the runs made when the method was built).

Before, each point searched with DC sweeps of its own and started from the sweep point nearest its nominal input, which cost about a third more CPU on the same figures (signoff sim psrr at tt, seeds 1 to 5, previous drawing of the core).

On the drawn core the points at -350 and +350 mV (t0 and t2) fell into gmin stepping in most seeds (point 0 in 18 and point 11 in 15 of the 20 seeds of the CI run of commit 70d0468), and in a later run one of them found no operating point at all (seed 12, commit d396d79). ngspice reported that the npn13G2 temperature limiter received NaN in the first Newton step, then a singular matrix. The cause was the nodesets on the self-heating nodes (t of every npn13G2, dt of every rppd). tempstart.py now sets no nodeset on those nodes in the psrr points, and the failed point then converges at once to the same figures (supply gain 0.0204588 against 0.0204591 from a run without KLU, which also converged). Seeds 1 to 3 read 42.17, 41.90 and 43.09 dB before and after, with 83 CPU-seconds of points a seed against 142 to 218 s (signoff sim psrr at tt, extracted core, 2026-12-20). With the start by temperature a seed takes about 115 CPU-seconds. The settle steps of the start by temperature keep their nodesets on those nodes: without them the bw bench at slow and 85 C found no settled start at any start temperature (a CI run of commit 08adc95, stopped).

Taking the input gain from the slope of the DC sweep, which would save one operating point a point, was tried and not kept. The DC derivative reads 0.19 to 0.50 dB above the small-signal gain at every point, and the small-signal gain is flat from 1 uHz to 10 kHz at that same point, so the two differ in ngspice's linearisation (most likely of the npn13G2 self-heating), not in bandwidth. The supply gain is a small-signal figure, so the input gain stays one too.

## Attempts

| Attempt | Change | Worst of 20 seeds at typical | Run |
|---|---|---|---|
| 1 | first cut, every sink on `nb` | 15.8 dB (19.95 dB at the best seed) | CI run of 2026-12-20 |
| 2 | quiet gate line, held cascodes, measurement at each comparator's own threshold | 48.36 dB (53.67 dB at the best seed), worst at T2 +350 mV | signoff sim psrr at tt, 20 seeds, on commit 45e1bd3 (schematic) |
| 2, drawn | the same circuit with the core extracted, 4 mA ladders | 42.04 dB (43.06 dB at the best seed) | CI run in a clean clone of commit 70d0468 (extracted core) |

The extraction costs about 11 dB: without mismatch the schematic reads 54.03 dB and the extracted core 42.89 dB (signoff sim psrr --samples 0 at tt, 2026-12-20). Its cause was not traced. The two sides of every differential node carry the same wiring to within 0.5 fF, so the next suspects are the couplings to nb and vcc. Attempt two in the first cut's bench, which measured at the nominal inputs, read 28.3 dB at the worst of the 18 seeds that ran (two failed their first operating point before the quiet line had a nodeset). Without mismatch attempt two reads 52.4 dB after the dummy in folder A (46.95 dB before it, signoff sim psrr --samples 0 at tt).

## Paths at the worst threshold

Seed 17, T2 at +350 mV (its threshold found at +356.6 mV), input-referred at 100 MHz. Each row is the change of the input-referred supply gain across that block, taken from the AC solution at the T/H output, the ladder taps of the two pairs that set T2 there, the ring tap and the preamp output (schematic, ngspice run of that seed's point deck from the attempt-two run).

| Path | mV/V | Budget (mV/V) |
|---|---|---|
| T/H | 1.3 | 8 |
| ladders and bias | 2.9 | 4 |
| folders and ring | 2.0 | 5 |
| preamps and latches | 0.2 | 2 |
| total at the comparator input | 3.8 | 20 |

The paths add as phasors, so the total is less than their sum.

## First cut

The first cut read 15.8 to 19.95 dB over 20 seeds. `nb` drove about 6,900 um of sg13_hv_nmos gate, about 6,500 um of it with drains at nodes that follow VCC, so Cgd against Cgs put about 6 % of the ripple on `nb`, and every sink moved by about 30 % per volt. The ladder current sets full scale, so the outer thresholds moved by up to 100 mV/V. With `nb` held by an ideal 1 uF in a scratch copy of the bench, the figure without mismatch rose from 20.0 to 33.8 dB, and the 2 mA ladder sinks' own drain capacitance under a cascode whose base followed VCC made most of the rest.
