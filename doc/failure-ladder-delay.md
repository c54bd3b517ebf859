# Slow reference ladders

The first folder had a 75 ohm level-shift resistor between each ladder follower and tap 0, meant to keep the pair Vce above 0.4 V on over-range inputs, and the 2 mA nMOS sink straight on tap 8. The step bench gave a 75 ps time constant from the folder input to the folder output. Every tap carries about 28 fF of pair bases and resistor, and the sink drain adds about 100 fF at the foot, so all of it charged through the shift resistor and the ladder.

The shift resistor is gone and each sink now sits under an npn13G2 cascode whose base is one Vbe below vcasf. That brought the figure to 48 ps, still well above the 20 ps budget, so the ladder current or the tap loading has to change in the next pass. The cascode also removed a 2.3 % widening of full scale that came from the sink current following the input through the sink output conductance.

Without the shift resistor the pair on taps p0 and n8 reaches 0.39 V Vce at ±480 mV and 0.27 V at ±800 mV in the DC sweep with ideal T/H stand-in sources.
