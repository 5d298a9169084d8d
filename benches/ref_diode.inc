* ------------------------------------------------------------------------------
* ref_diode.inc  -  nfet diode that ends a bias_gen reference in a bench
* ------------------------------------------------------------------------------
* A bench without the receiving block ends that reference in one nfet diode, so
* the bias_gen output still sees a diode load. The size is the bench's own and
* is not the receiving block's.
.subckt ref_diode d
xd       d d 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends ref_diode
