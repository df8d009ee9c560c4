* CLOCK
* The 32.768 kHz clock as a digital source, its first rising edge half a
* period after the start. An analog pulse source put four breakpoints into
* every period, and the solver cut its step to some 10 ns at each and took
* some 40 steps a period to grow it back; digital events leave the analog
* steps alone.
.param clock_hz = 32768
.subckt seq_clock clk
vcontrol control 0 1
aclock control clk seq_clock_source
.model seq_clock_source d_osc cntl_array = [0 2] freq_array = [{clock_hz} {clock_hz}]
+ duty_cycle = 0.5 init_phase = 0
.ends seq_clock

* SEQUENCER DRIVE
* clk is a digital node, from seq_clock; the other inputs are analog.
.subckt seq_drive vdd vss clk rst_n range_req refresh reset range ready
.param threshold = {vdd / 2}

* INPUT BRIDGES
abridge_in [%vd(rst_n vss) %vd(range_req vss) %vd(refresh vss)]
+ [rst_n_d range_req_d refresh_d] seq_input_bridge
.model seq_input_bridge adc_bridge in_low = {threshold} in_high = {threshold}

* SEQUENCER
* The deck defines dattap_seq_model, because only the deck knows where the vvp image is built.
acosim [refresh_d range_req_d rst_n_d clk] [ready_d range_d ~reset_d] dattap_seq_model

* OUTPUT DRIVERS
abridge_out [reset_d range_d ready_d] [%vd(reset_v vss) %vd(range_v vss) %vd(ready_v vss)] seq_output_bridge
.model seq_output_bridge dac_bridge out_low = 0 out_high = {vdd} out_undef = {threshold}
+ t_rise = 2n t_fall = 2n
rreset reset_v reset 1k
rrange range_v range 1k
rready ready_v ready 1k
.ends seq_drive
