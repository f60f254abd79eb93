* resnoise: do the kit's poly resistors make thermal noise in ngspice?
* One sky130_fd_pr__res_high_po_1p41 unit (L = 20.5 um, as in hailin_fb), fed
* by a 1 uA current source; its resistance R = V/I from the operating point,
* the temperature read inside the circuit (a B source of 'temper').
* Figures: ratio = measured output noise density at 1 kHz over sqrt(4 k T R)
* (1 if the resistor is as noisy as a resistor should be), res_kohm = R,
* ratio_100k = the same at 100 kHz (white: equal to ratio).
Iin 0 A DC 1u AC 1
XR A 0 0 sky130_fd_pr__res_high_po_1p41 L=20.5
Btk TK 0 V = temper + 273.15
RTK TK 0 1meg
.options sparse
.control
set num_threads=1
op
let r = v(A) / 1e-6
let tk = v(TK)
let res_kohm = r / 1e3
let expected = sqrt(4 * boltz * tk * r)
* carried into the noise plot as a variable
set expected = $&expected
noise v(A) Iin dec 10 1k 100k
setplot noise1
let n = length(onoise_spectrum)
let ratio = onoise_spectrum[0] / $expected
let ratio_100k = onoise_spectrum[n - 1] / $expected
echo "ratio = $&ratio"
echo "ratio_100k = $&ratio_100k"
echo "res_kohm = $&op1.res_kohm"
.endc
.end
