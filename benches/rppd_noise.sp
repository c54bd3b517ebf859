* errfreefold: thermal noise of one rppd resistor in .noise, against 4kTR

* the preamp load alone, fed by a silent current source
xrcheck rcheck 0 0 rppd w=2u l=3.3u
icheck 0 rcheck dc 0 ac 1

.control
* At 1 MHz the spectra's ratio is the resistance.
option sparse
noise v(rcheck) icheck lin 1 1meg 1meg
let density = onoise_spectrum
let resistance = onoise_spectrum / inoise_spectrum
echo "rppd $&density $&resistance"
.endc
.end
