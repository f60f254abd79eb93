* ============================================================================
* op.sp
* Headroom and bias-replica ratios, idle
* ============================================================================
* The operating point is the end of a transient: a failed .op would leave
* the self-biased loops wherever they fell.
.param vicm = 0.2
.param lp = 0
Vdd VDD 0 PWL(0 0 1u 0 6u {vdd})
Vss VSS 0 0
.include ip/hailin.spice
Xd VDD VSS INP INN OUTP OUTN VOCM LP PD hailin
* mode pins: lower setting from {lp}, power-down off
BLP LP 0 V = {lp} * v(VDD)
VPD PD 0 0
VSP SP 0 {vicm}
VSN SN 0 {vicm}
RSP SP INP 1k
RSN SN INN 1k
VOC VOCS 0 0.8
ROC VOCS VOCM 1k
CLP OUTP VSS 2p
CLN OUTN VSS 2p
.control
set num_threads=1
save OUTP OUTN
tran 50n 30u 0 100n
set width=400
show m : vds vdsat id gm > op_show.txt
let vcm = (v(OUTP) + v(OUTN)) / 2
meas tran vcm_end avg vcm from=28u to=30u
echo "vcm_v = $&vcm_end"
.endc
.end
