# Bias line sag from the simulator's shunt conductance

## What was seen

In the first signoff run of 2026-12-20 (schematic), at the slow corner and -20 C the ladder tap step read 31.7 mV instead of 37.5 mV, and all transition levels were pulled in by 8.5 % at DC, so the ramp read a 2 LSB code error. In the same run the bias line `nb` sat 25 mV below the IREF pin, although no current should flow in the 10 kOhm resistor of the `nb` filter. At typical it sat 19 mV low, and the converter drew 64.8 mA instead of the budgeted 70.8 mA.

## Cause

The simulation options carried `rshunt=1e8`, added while the whole-converter operating point was being made to converge. It puts 10 nS from every node to ground, internal device nodes included, and each nMOS gate on `nb` has an internal gate node. About 300 of them drew 3 uA through the filter resistor, so every tail and sink in the converter ran 10 to 14 % low. A block bench with a few tails barely showed it, which is why the ladder had been trimmed longer to make up for a current that the circuit never lacked.

## Fix

The option is now `rshunt=1e10`. It still gives every node a matrix entry, which the KLU solver needs for the `.ic` lines of the temperature start, and it lowers `nb` by 0.2 mV. A shunt of 1e12 was tried first, but the operating point of the whole converter then failed at 85 C. With `nb` at the IREF pin voltage, the converter drew 72.1 mA (238 mW) at typical, and the DC dnl bench read an LSB of 50.8 mV at typical and 48.2 mV at the slow corner (schematic, signoff sim runs with the shunt at 1e12). The fine_dc bench put the 17 folder crossings within 0.04 LSB of ideal at typical, so the ladder length was kept.
