* synthetic channel, offset +0.9 nA and a +1 nA handover step
.param synth_offset=0.9 synth_step=1.0
.include synthetic_channel.inc
