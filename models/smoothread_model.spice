* ----------------------------------------------------------------------
* smoothread_model.spice  -  the channel as its Verilog-A model
* ----------------------------------------------------------------------
.subckt smoothread vdd vss vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+ trim4 trim3 trim2 trim1 trim0 out
.model channel smoothread_va rf={model_rf} ratio={model_ratio} loop={model_loop}
nchannel vdd vss vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+ trim4 trim3 trim2 trim1 trim0 out channel
.ends smoothread
