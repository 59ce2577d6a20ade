* cases for the interface cells of vigla_logic

.subckt vigla vddd vss clk code0
xlogic vddd vss clk code0 vigla_logic
xother a b vddd vss sg13g2_dfrbpq_1
.ends vigla

.subckt vigla_logic vddd vss clk code0
* xin_unused clk x vddd vss sg13g2_dfrbpq_1
xin_clk   clk_buf   clk   vddd vss sg13g2_buf_1
xpin_code0 code0 l_code0
+ vddd vss sg13g2_inv_1
xw_clk     clk_buf  vss cparasitic C=10f
xin_en    en_buf    en    vddd vss sg13g2_buf_1 $ receiver
.ends vigla_logic
