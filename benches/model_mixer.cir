* ------------------------------------------------------------------------------
* model_mixer.cir  -  mixer, IF buffer and LO buffer for the model's parameters
* ------------------------------------------------------------------------------
* The mixer's input is driven by a 4.0 GHz tone behind 50 ohm, the LO as in the
* other benches, and the IF loaded as in the specification. The deck writes IF
* and input for the conversion gain, and the IF output noise density with the
* LO held at its levels, which stands in for the mixer's noise.
.include $ROOT/benches/receivers.inc

.param f_rf      = 4e9
.param f_lo      = 3.5e9
.param t_edge_lo = 40p
.param a_mix     = 10m
.csparam f_lo      = {f_lo}
.csparam t_edge_lo = {t_edge_lo}

xmix     mix_in   lo_p     lo_n     mix_p    mix_n    imix  vdd 0 mixer
xifb     mix_p    mix_n    if_p     if_n     iif      vdd 0 if_buffer
xlob     lo_in_p  lo_in_n  lo_p     lo_n     ilo      vdd 0 lo_buffer
xbias    itrim    istring  imix     iif      ilo      vdd 0 bias_gen
xdtrim   itrim    trim_receiver
xdstring istring  string_receiver

vdd      vdd      0        {vdd}

* mixer input, small signal
vmix     mix_src  0        dc 0 ac 1 sin(0 {a_mix} {f_rf})
rmix     mix_src  mix_in   50 noisy=0

* LO, 600 mV peak-to-peak differential
vlop     lo_src_p 0        pulse(0 0.3 0 {t_edge_lo} {t_edge_lo} {0.5 / f_lo - t_edge_lo} {1 / f_lo})
vlon     lo_src_n 0        pulse(0 0.3 {0.5 / f_lo} {t_edge_lo} {t_edge_lo} {0.5 / f_lo - t_edge_lo} {1 / f_lo})
rlop     lo_src_p lo_in_p  50
rlon     lo_src_n lo_in_n  50

* IF load
rif      if_p     if_n     1k
cif      if_p     if_n     0.5p

.control
set num_threads=1

* IF noise with one switch held on: the LO's positive side at its high level
let lo_half = 0.5 / f_lo
let lo_high = lo_half - t_edge_lo
let lo_period = 1 / f_lo
alter @vlop[pulse] = [ 0.3 0.3 0 $&t_edge_lo $&t_edge_lo $&lo_high $&lo_period ]
noise v(if_p, if_n) vmix lin 1 500e6 500e6
setplot noise1
let if_density = mean(onoise_spectrum)
echo "mixer_if_noise = $&if_density"
setplot const
destroy all
alter @vlop[pulse] = [ 0 0.3 0 $&t_edge_lo $&t_edge_lo $&lo_high $&lo_period ]

tran 2p 10n 0 10p
let if_diff = v(if_p) - v(if_n)
wrdata model_mixer if_diff v(mix_in)
.endc
