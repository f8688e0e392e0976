.include bomgain_core.sp

.subckt bomgain vdd vss inp inn vcm outp outn vc iref clk ready

xcore vdd vss inp inn vcm outp outn vc iref clk_core cal comp_en rnd b7 b6 b5 b4 b3 b2 b1 b0 dec rst_n bomgain_core

* clock tree
xclk clk_core clk vdd vss sg13g2_buf_1

* logic inputs through kit cells
xin_clk clk_logic clk_core vdd vss sg13g2_buf_1
xin_rst rst_logic rst_n vdd vss sg13g2_buf_1
xin_dec dec_logic dec vdd vss sg13g2_buf_1
ain [clk_logic rst_logic dec_logic] [d_clk d_rst d_dec] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* offset search, compiled by make from logic/offset_search.sv
alogic [d_clk d_rst d_dec] [d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_rnd d_cal d_en d_ready] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/offset_search.vvp"] delay=10p

* logic outputs through kit cells
aout [d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_rnd d_cal d_en d_ready] [l_b7 l_b6 l_b5 l_b4 l_b3 l_b2 l_b1 l_b0 l_rnd l_cal l_en l_ready] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
xout_b7 b7 l_b7 vdd vss sg13g2_buf_1
xout_b6 b6 l_b6 vdd vss sg13g2_buf_1
xout_b5 b5 l_b5 vdd vss sg13g2_buf_1
xout_b4 b4 l_b4 vdd vss sg13g2_buf_1
xout_b3 b3 l_b3 vdd vss sg13g2_buf_1
xout_b2 b2 l_b2 vdd vss sg13g2_buf_1
xout_b1 b1 l_b1 vdd vss sg13g2_buf_1
xout_b0 b0 l_b0 vdd vss sg13g2_buf_1
xout_rnd rnd l_rnd vdd vss sg13g2_buf_1
xout_cal cal l_cal vdd vss sg13g2_buf_1
xout_en comp_en l_en vdd vss sg13g2_buf_1
xout_ready ready l_ready vdd vss sg13g2_buf_1

.ends bomgain
