.subckt dattap vdd vss taxel plate iref reset range spike
Xinput vdd vss taxel diff nbias reset range input_stage
Xlevel vdd vss diff nbias offset vin level_stage
Xgm vdd vss vin exc transconductor
Xneuron vdd vss exc leak thr refr spike neuron
Xbias vdd vss iref range nbias offset leak thr refr mirror_bank
Xplate vdd vss nbias plate plate_driver
.ends dattap
