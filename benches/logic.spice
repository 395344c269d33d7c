* ==============================================================================
*  logic.spice  Clock and enable sources with real edges
* ==============================================================================
* The clock's first rising edge crosses mid-swing at 20.5 ns, then every 62.5 ns.

vclk clk_src 0 pulse(0 {vlogic} 20n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
ren  en_src  en  50
