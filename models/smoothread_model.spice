* ----------------------------------------------------------------------
* smoothread_model.spice  -  the channel as its Verilog-A model
* ----------------------------------------------------------------------
* The model card smoothread_channel is written for each corner and
* sample from the probe of the transistor channel.
.subckt smoothread vdd vss vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+ trim4 trim3 trim2 trim1 trim0 en out
nchannel vdd vss vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+ trim4 trim3 trim2 trim1 trim0 en out smoothread_channel
.ends smoothread
