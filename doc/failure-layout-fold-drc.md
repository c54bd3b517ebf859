# DRC of the first efold_fold

The first DRC of efold_fold found five rules broken, and took 402 s.

| Rule | Where | Fix |
|---|---|---|
| V1.b1, V2.b1, V3.b1 (0.29 um between vias in an array of more than three rows and three columns) | the via-filled ladder straps and the emitters of the Nx=2 and Nx=4 transistors | the via helper spaces such arrays at 0.29 um |
| V2.b (0.22 um between vias) | the emitters of the two transistors turned by 180 degrees | the via helper snaps the array origin to the grid and steps whole pitches from it, since snapping each via on its own left some 0.215 um apart |
| LU.b (N+ diffusion at most 20 um from a substrate tie) | the middle of the 55 um ladder sink columns | substrate ties every 12 um along each column |
| Slt.c.M5 (Metal5 wider than 30 um needs a slit) | the vss plane, once it was drawn | the plane is two halves with a slit between them |

The ladder straps were first Metal1 to Metal3 with vias over their whole area, 0.019 ohm each. The 46,000 vias made DRC take 402 s, against 16 s for all three cells now. A plain Metal1 strap is 0.065 ohm, equal on every step, so it only widens full scale by 0.35 % and moves no threshold against its neighbours. The straps are now Metal1 alone.
