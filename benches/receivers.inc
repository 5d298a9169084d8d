* ------------------------------------------------------------------------------
* receivers.inc  -  receiving diodes that end bias_gen references
* ------------------------------------------------------------------------------
* A bench without the receiving block ends that reference in a copy of the
* block's own input diode, so bias_gen sees its real load. Each copy must follow
* the device it names.

* trim_dac XMI: 26 units of W = 2, L = 2
.subckt trim_receiver d
xd       d d 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 mult=26 m=26
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends trim_receiver

* replica XMSI
.subckt string_receiver d
xd       d d 0 0 sky130_fd_pr__nfet_01v8 L=4 W=32 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends string_receiver

* mixer Mdiode
.subckt mixer_receiver d
xd       d d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.86 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends mixer_receiver

* if_buffer Mdiode
.subckt if_receiver d
xd       d d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends if_receiver

* lo_buffer Mdiode
.subckt lo_receiver d
xd       d d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends lo_receiver
