* soft-start sequencer, gate netlist co-simulated through d_cosim
.subckt penrill_seq clk rst_n en high_range code0 code1 code2 code3 code4 on0 on1 on2 on3 on4 cas_en low_range settle idle ready vdd vss

* input buffers
* smallest kit buffer, so every pin loads its source with a real gate
xin_clk clk_buf clk vdd vss sg13g2_buf_1
xin_rst_n rst_n_buf rst_n vdd vss sg13g2_buf_1
xin_en en_buf en vdd vss sg13g2_buf_1
xin_high_range high_range_buf high_range vdd vss sg13g2_buf_1
xin_code0 code0_buf code0 vdd vss sg13g2_buf_1
xin_code1 code1_buf code1 vdd vss sg13g2_buf_1
xin_code2 code2_buf code2 vdd vss sg13g2_buf_1
xin_code3 code3_buf code3 vdd vss sg13g2_buf_1
xin_code4 code4_buf code4 vdd vss sg13g2_buf_1

* analog to digital
* a fixed 0.6 V threshold serves every corner because the buffers swing rail to rail with fast
* edges, so a threshold 0.06 V off mid-supply moves an edge by picoseconds only
abridge_in [clk_buf rst_n_buf en_buf high_range_buf code4_buf code3_buf code2_buf code1_buf code0_buf]
+ [clk_dig rst_n_dig en_dig high_range_dig code4_dig code3_dig code2_dig code1_dig code0_dig] seq_adc
.model seq_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p

* gate netlist
* icarus takes the inputs, then the outputs, in declaration order with vectors msb first
* d_cosim keeps its 1 ns default output delay as the flip-flops' clock-to-output time
acosim [clk_dig rst_n_dig en_dig high_range_dig code4_dig code3_dig code2_dig code1_dig code0_dig]
+ [on4_dig on3_dig on2_dig on1_dig on0_dig cas_en_dig low_range_dig settle_dig idle_dig ready_dig] seq_model
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/penrill_seq.vvp"]

* digital to analog
* out_high stays at 1.2 V because it only drives buffer gates. At vdd 1.32 V the input pMOS is
* left 0.12 V of gate drive, below its threshold, and at 1.08 V the gate sees 0.12 V above vdd
abridge_out [on4_dig on3_dig on2_dig on1_dig on0_dig cas_en_dig low_range_dig settle_dig idle_dig ready_dig]
+ [on4_gate on3_gate on2_gate on1_gate on0_gate cas_en_gate low_range_gate settle_gate idle_gate ready_gate] seq_dac
.model seq_dac dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p

* output buffers
* kit buffers on vdd, so the analog blocks see a real driver on the real supply. Each bit
* line feeds 2^n steering cells of about 5 fF behind its 30 fF route, so the two widest
* bits get a stronger buffer and every line sees about the same load for its drive. idle
* drives about 1.3 pF of gates, most of it the 31 long output-gate pull-downs of the cells.
xout_on0 on0 on0_gate vdd vss sg13g2_buf_1
xout_on1 on1 on1_gate vdd vss sg13g2_buf_1
xout_on2 on2 on2_gate vdd vss sg13g2_buf_1
xout_on3 on3 on3_gate vdd vss sg13g2_buf_2
xout_on4 on4 on4_gate vdd vss sg13g2_buf_4
xout_cas_en cas_en cas_en_gate vdd vss sg13g2_buf_1
xout_low_range low_range low_range_gate vdd vss sg13g2_buf_1
xout_settle settle settle_gate vdd vss sg13g2_buf_1
xout_idle idle idle_gate vdd vss sg13g2_buf_4
xout_ready ready ready_gate vdd vss sg13g2_buf_1

* output routes
* about 100 um from the placed logic to the analog blocks, 30 fF each
xwire_on0 on0 vss cparasitic c=30f
xwire_on1 on1 vss cparasitic c=30f
xwire_on2 on2 vss cparasitic c=30f
xwire_on3 on3 vss cparasitic c=30f
xwire_on4 on4 vss cparasitic c=30f
xwire_cas_en cas_en vss cparasitic c=30f
xwire_low_range low_range vss cparasitic c=30f
xwire_settle settle vss cparasitic c=30f
xwire_idle idle vss cparasitic c=30f
xwire_ready ready vss cparasitic c=30f
.ends penrill_seq
