* CONTROLLER SIDE OF THE MACRO, as misdet_ctrl drives it: mode and ready through 1 kohm for the
* parameter mode, clk held low, rst_n high. vdd_ctrl carries a resistor for the controller's cells.
vmode2 mode2_src 0 {vdd * floor(mode / 4)}
vmode1 mode1_src 0 {vdd * (floor(mode / 2) - 2 * floor(mode / 4))}
vmode0 mode0_src 0 {vdd * (mode - 2 * floor(mode / 2))}
vready ready_src 0 {vdd}
rmode2 mode2_src mode2 1k
rmode1 mode1_src mode1 1k
rmode0 mode0_src mode0 1k
rready ready_src ready 1k
vrst rst_src 0 {vdd}
rrst rst_src rst_n 1k
vclk clk_src 0 0
rclk clk_src clk 1k
rctrl vdd_ctrl 0 100k
cclk_ctrl clk_ctrl 0 10f
csleep sleep 0 10f
