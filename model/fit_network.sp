* ============================================================================
* fit_network.sp
* Feedback network resistances at the corner
* ============================================================================
* VIP at 0.1 V with every other port grounded: INP's source carries
* 0.1 V / Rg, OUTN's 0.1 V / Rf, and VIP's the sum with 0.1 V / Rsh.

XFB  INP INN VIP VIN OUTP OUTN VSS hailin_fb
VSS  VSS  0 0
VINP INP  0 0
VINN INN  0 0
VVIP VIP  0 0.1
VVIN VIN  0 0
VOUP OUTP 0 0
VOUN OUTN 0 0

.control
set num_threads=1
op
let rg  = 0.1 / i(VINP)
let rf  = 0.1 / i(VOUN)
let rsh = 0.1 / (-i(VVIP) - i(VINP) - i(VOUN))
echo "rg_ohm = $&rg"
echo "rf_ohm = $&rf"
echo "rsh_ohm = $&rsh"
.endc
.end
