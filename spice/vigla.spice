* Vigla channel-select filter macro
* ------------------------------------------------------------------
* vigla.spice -- analog core and control logic with its buffers
* ------------------------------------------------------------------

* d_cosim lists vector bits MSB first, in the order of vigla_ctrl_cosim.
* signoff replaces $ROOT with the project root. For a plain ngspice run,
* substitute it before the deck is read, because ngspice does not expand
* environment variables in a .model line.

.subckt vigla vdda vddd vss inp inn outp outn clk vref en gain0 gain1
+ code0 code1 code2 code3 code4 ready

xcore  vdda vddd vss inp inn outp outn vref gain0 gain1
+ c0 c1 c2 c3 c4 pd pd_tune rst_rep strobe cmp por_n vigla_core
xlogic vddd vss clk en cmp por_n c0 c1 c2 c3 c4 pd pd_tune rst_rep strobe
+ code0 code1 code2 code3 code4 ready vigla_logic

.ends vigla

* ------------------------------------------------------------------
* Control logic with its receivers, drivers and routes
* ------------------------------------------------------------------

.subckt vigla_logic vddd vss clk en cmp por_n c0 c1 c2 c3 c4 pd pd_tune
+ rst_rep strobe code0 code1 code2 code3 code4 ready

* input receivers
xin_clk   clk_buf   clk   vddd vss sg13g2_buf_1
xin_en    en_buf    en    vddd vss sg13g2_buf_1
xin_por   por_buf   por_n vddd vss sg13g2_buf_1
xin_cmp   cmp_buf   cmp   vddd vss sg13g2_buf_1

* controller
* Bridge delays stand in for the input gate and the flop clock-to-output
* time. They are short against the 31.25 ns clock, and the integration
* window is set by two outputs that see the same delays.
ain [clk_buf en_buf por_buf cmp_buf] [d_clk d_en d_por_n d_cmp] vigla_adc
actrl [d_clk d_en d_por_n d_cmp]
+ [d_pd_n d_pd_tune_n d_rst_rep d_strobe d_code4_n d_code3 d_code2 d_code1 d_code0 d_ready]
+ vigla_ctrl
aout [d_pd_n d_pd_tune_n d_rst_rep d_strobe d_code4_n d_code3 d_code2 d_code1 d_code0 d_ready]
+ [l_pd_n l_pd_tune_n l_rst_rep l_strobe l_code4_n l_code3 l_code2 l_code1 l_code0 l_ready]
+ vigla_dac

.model vigla_adc  adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=0.1n fall_delay=0.1n
.model vigla_ctrl d_cosim simulation="$ROOT/build/rtl/vigla_ctrl.so" delay=0.3n
.model vigla_dac  dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=0.2n t_fall=0.2n

* drivers toward the core
* Bits that reset high arrive inverted, so d_cosim's all-zero start is the
* reset state, and inverters restore them.

xdrv_pd      pd       l_pd_n      vddd vss sg13g2_inv_4
xdrv_pd_tune pd_tune  l_pd_tune_n vddd vss sg13g2_inv_2
xdrv_rst     rst_rep  l_rst_rep   vddd vss sg13g2_buf_2
xdrv_strobe  strobe   l_strobe    vddd vss sg13g2_buf_4
xdrv_c0      c0       l_code0     vddd vss sg13g2_buf_2
xdrv_c1      c1       l_code1     vddd vss sg13g2_buf_2
xdrv_c2      c2       l_code2     vddd vss sg13g2_buf_2
xdrv_c3      c3       l_code3     vddd vss sg13g2_buf_2
xdrv_c4      c4       l_code4_n   vddd vss sg13g2_inv_4

* drivers toward the pins
xpin_code0   code0    l_code0     vddd vss sg13g2_buf_1
xpin_code1   code1    l_code1     vddd vss sg13g2_buf_1
xpin_code2   code2    l_code2     vddd vss sg13g2_buf_1
xpin_code3   code3    l_code3     vddd vss sg13g2_buf_1
xpin_code4   code4    l_code4_n   vddd vss sg13g2_inv_1
xpin_ready   ready    l_ready     vddd vss sg13g2_buf_1

* estimated routes from the logic across the core, longest to the cap arrays
xw_pd      pd       vss cparasitic C=40f
xw_pd_tune pd_tune  vss cparasitic C=20f
xw_rst     rst_rep  vss cparasitic C=20f
xw_strobe  strobe   vss cparasitic C=20f
xw_c0      c0       vss cparasitic C=40f
xw_c1      c1       vss cparasitic C=40f
xw_c2      c2       vss cparasitic C=40f
xw_c3      c3       vss cparasitic C=40f
xw_c4      c4       vss cparasitic C=40f
xw_cmp     cmp      vss cparasitic C=10f
xw_por     por_n    vss cparasitic C=10f
xw_clk     clk_buf  vss cparasitic C=10f

.ends vigla_logic
