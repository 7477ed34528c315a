* synthetic channel, offset -4.6 nA
.param synth_offset=-4.6 synth_step=0
.include synthetic_channel.inc
