# T/H switch pair Vce

The first SEF had its clocked pair driven straight from thp/thn, with the hold-side collector on the follower base and both input and output cascodes on vcas. A transient with ±800 mV inputs at 3.0 V, -20 C showed the hold switch at 1.93 V Vce while it was off in track. At 3.6 V, 85 C the track switch fell to 0.2 V in hold, and the input and output pairs fell to 0.2 V on over-range inputs.

The switch emitters sit two Vbe below VCC. In track the follower base is within 0.5 V of VCC, so the off hold switch sees nearly 2 Vbe. The held node and the pair emitters come within 0.2 V of the vcas cascode emitters once the input is well past full scale.

The hold switch now reaches the follower base through a cascode on vcas, kept on by 100 uA in track. The clocks are shifted down by 0.3 V inside the block (600 ohm with a 0.5 mA sink, bypassed by 300 fF), and the input and output cascodes take their base from a local VCC - 0.35 V level. The same run now gives 0.34 V to 1.47 V over all HBTs. The lowest value is the input pair with the input common mode 0.1 V high and ±800 mV applied.
