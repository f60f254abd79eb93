* gm/Id characterisation of nfet_01v8 and pfet_01v8 (sky130A).
* The header (kit models of one corner, .temp) is prepended by
* sizing/characterise.py, which also substitutes the L grid and Vds list.
* W = 10 um, body at source, Vgs 0..1.8 V by 10 mV at each Vds.
* PMOS are drawn with source and body at 0 and negative gate and drain.
.param vds = 0.05
Vgn gn 0 0
Vdn dn 0 {vds}
Vgp gp 0 0
Vdp dp 0 {-vds}
@DEVICES@
.options savecurrents=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach v @VDS@
  alterparam vds = $v
  reset
  @SAVES@
  dc Vgn 0 1.8 0.01 
  @WRITE_N@
  dc Vgp 0 -1.8 -0.01
  @WRITE_P@
end
.endc
.end
