* synthetic channel, offset +3.3 nA
.param synth_offset=3.3 synth_step=0
.include synthetic_channel.inc
