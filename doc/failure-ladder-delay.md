# Slow reference ladders

The first folder had a 75 ohm level-shift resistor between each ladder follower and tap 0, meant to keep the pair Vce above 0.4 V on over-range inputs, and the 2 mA nMOS sink straight on tap 8. The step bench gave a 75 ps time constant from the folder input to the folder output. Every tap carries about 28 fF of pair bases and resistor, and the sink drain adds about 100 fF at the foot, so all of it charged through the shift resistor and the ladder.

The shift resistor is gone and each sink now sits under an npn13G2 cascode whose base is one Vbe below vcasf. That brought the figure to 48 ps, still well above the 20 ps budget, so the ladder current or the tap loading has to change in the next pass. The cascode also removed a 2.3 % widening of full scale that came from the sink current following the input through the sink output conductance.

Without the shift resistor the pair on taps p0 and n8 reaches 0.39 V Vce at ±480 mV and 0.27 V at ±800 mV in the DC sweep with ideal T/H stand-in sources.

## The drawn ladder

Once efold_fold was drawn, its extraction put 26 to 59 fF of wire on every ladder tap, because each tap runs to the bases of units spread along a common-centroid row. The fold_step bench at tt then read a folder time constant of 86 ps against 54 ps on the schematic, and ENOB at 1.9 GHz fell from 3.925 bits (schematic) to 3.52 bits (sine1g9 bench at tt with the core extracted). Removing every extracted capacitor from the fold netlist brought back 54 ps, and keeping only those on the taps gave 81 ps, so the taps carry the loss. A 0.94 pF cap_cmim from the foot of each ladder to its top brought 86 ps only to 72 ps.

The ladders now run 4 mA through segments twice as wide (9.4 ohm), with Nx=8 followers and cascodes and 40 sink units a side. In a copy of the extracted fold netlist with the same change the folder time constant read 61 to 63 ps and ENOB at 1.9 GHz 3.87 bits (signoff sim of fold_step and sine1g9 at tt, 2026-12-20, the fold netlist edited by hand for the trial and not drawn). On the schematic the change gives 46 ps, crossings within 0.027 LSB of ideal (fine_dc bench) and 251.8 mW at typical, up from 237.7 mW (power bench), all signoff sim runs at tt on 2026-12-20.
