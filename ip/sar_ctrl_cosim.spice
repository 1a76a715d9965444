* sar_ctrl as its RTL under d_cosim (Icarus) with kit output buffers

.subckt sar_ctrl clk start rst_n dec mode2 mode1 mode0 cfg_we cfg_addr2 cfg_addr1 cfg_addr0
+ cfg_data7 cfg_data6 cfg_data5 cfg_data4 cfg_data3 cfg_data2 cfg_data1 cfg_data0
+ track sample ckc d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready vddl vss

* model card written by rtl/Makefile, holds the absolute path of the .vvp
.include ../build/sar_ctrl_cosim_vvp.spice

* inputs
* the threshold follows vddl/2. a single threshold gives no unknown state,
* because a 0-x-1 edge would clock the RTL twice
ehalf half vss vddl vss 0.5
ain [%vd(clk half) %vd(start half) %vd(rst_n half) %vd(dec half) %vd(mode2 half) %vd(mode1 half)
+ %vd(mode0 half) %vd(cfg_we half) %vd(cfg_addr2 half) %vd(cfg_addr1 half) %vd(cfg_addr0 half) %vd(cfg_data7 half)
+ %vd(cfg_data6 half) %vd(cfg_data5 half) %vd(cfg_data4 half) %vd(cfg_data3 half) %vd(cfg_data2 half) %vd(cfg_data1 half)
+ %vd(cfg_data0 half)]
+ [clk_d start_d rst_n_d dec_d mode2_d mode1_d mode0_d cfg_we_d cfg_addr2_d cfg_addr1_d
+ cfg_addr0_d cfg_data7_d cfg_data6_d cfg_data5_d cfg_data4_d cfg_data3_d cfg_data2_d cfg_data1_d cfg_data0_d] sar_ctrl_in
.model sar_ctrl_in adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* logic
acore [clk_d start_d rst_n_d dec_d mode2_d mode1_d mode0_d cfg_we_d cfg_addr2_d cfg_addr1_d
+ cfg_addr0_d cfg_data7_d cfg_data6_d cfg_data5_d cfg_data4_d cfg_data3_d cfg_data2_d cfg_data1_d cfg_data0_d]
+ [track_d sample_d ckc_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d done_d ready_d]
+ sar_ctrl_rtl

* outputs
* the bridge drives 0 to 1 V, scaled to vddl below, so every buffer input
* swings rail to rail at any supply
aout [track_d sample_d ckc_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d done_d ready_d]
+ [track_u sample_u ckc_u d7_u d6_u d5_u d4_u d3_u d2_u d1_u d0_u
+ dout7_u dout6_u dout5_u dout4_u dout3_u dout2_u dout1_u dout0_u done_u ready_u]
+ sar_ctrl_out
.model sar_ctrl_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p

btrack  track_a  vss v = v(track_u)  * v(vddl, vss)
bsample sample_a vss v = v(sample_u) * v(vddl, vss)
bckc    ckc_a    vss v = v(ckc_u)    * v(vddl, vss)
bd7     d7_a     vss v = v(d7_u)     * v(vddl, vss)
bd6     d6_a     vss v = v(d6_u)     * v(vddl, vss)
bd5     d5_a     vss v = v(d5_u)     * v(vddl, vss)
bd4     d4_a     vss v = v(d4_u)     * v(vddl, vss)
bd3     d3_a     vss v = v(d3_u)     * v(vddl, vss)
bd2     d2_a     vss v = v(d2_u)     * v(vddl, vss)
bd1     d1_a     vss v = v(d1_u)     * v(vddl, vss)
bd0     d0_a     vss v = v(d0_u)     * v(vddl, vss)
bdout7  dout7_a  vss v = v(dout7_u)  * v(vddl, vss)
bdout6  dout6_a  vss v = v(dout6_u)  * v(vddl, vss)
bdout5  dout5_a  vss v = v(dout5_u)  * v(vddl, vss)
bdout4  dout4_a  vss v = v(dout4_u)  * v(vddl, vss)
bdout3  dout3_a  vss v = v(dout3_u)  * v(vddl, vss)
bdout2  dout2_a  vss v = v(dout2_u)  * v(vddl, vss)
bdout1  dout1_a  vss v = v(dout1_u)  * v(vddl, vss)
bdout0  dout0_a  vss v = v(dout0_u)  * v(vddl, vss)
bdone   done_a   vss v = v(done_u)   * v(vddl, vss)
bready  ready_a  vss v = v(ready_u)  * v(vddl, vss)

xtrack  track  track_a  vddl vss sg13g2_buf_2
xsample sample sample_a vddl vss sg13g2_buf_2
xckc    ckc    ckc_a    vddl vss sg13g2_buf_2
xd7     d7     d7_a     vddl vss sg13g2_buf_2
xd6     d6     d6_a     vddl vss sg13g2_buf_2
xd5     d5     d5_a     vddl vss sg13g2_buf_2
xd4     d4     d4_a     vddl vss sg13g2_buf_2
xd3     d3     d3_a     vddl vss sg13g2_buf_2
xd2     d2     d2_a     vddl vss sg13g2_buf_2
xd1     d1     d1_a     vddl vss sg13g2_buf_2
xd0     d0     d0_a     vddl vss sg13g2_buf_2
xdout7  dout7  dout7_a  vddl vss sg13g2_buf_2
xdout6  dout6  dout6_a  vddl vss sg13g2_buf_2
xdout5  dout5  dout5_a  vddl vss sg13g2_buf_2
xdout4  dout4  dout4_a  vddl vss sg13g2_buf_2
xdout3  dout3  dout3_a  vddl vss sg13g2_buf_2
xdout2  dout2  dout2_a  vddl vss sg13g2_buf_2
xdout1  dout1  dout1_a  vddl vss sg13g2_buf_2
xdout0  dout0  dout0_a  vddl vss sg13g2_buf_2
xdone   done   done_a   vddl vss sg13g2_buf_2
xready  ready  ready_a  vddl vss sg13g2_buf_2

.ends sar_ctrl
