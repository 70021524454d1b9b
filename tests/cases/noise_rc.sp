Resistor noise behind an RC low-pass

* The source drives 1k into 1.5915 nF, a pole at 100 kHz. Referred to the
* source, the resistor's noise is sqrt(4 k T R) = 4.071 nV/rtHz at 27 C at
* every frequency, while the output density falls a thousand times over
* the band. The files have the layout of review/noise_spectrum.sp.

vip in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1.5915n

.control
set num_threads=1
ac dec 20 1k 100meg
let gain = v(out)/v(in)
wrdata noise_gain.txt gain
noise v(out) vip dec 20 1k 100meg
setplot noise1
wrdata noise_output.txt onoise_spectrum
.endc

.end
