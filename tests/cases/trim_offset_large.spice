* synthetic channel, offset +40 nA, beyond the DAC's range
.param synth_offset=40 synth_step=0
.include synthetic_channel.inc
