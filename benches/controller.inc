* ---------------------------------------------------------------------------
* controller.inc  calibration controller in d_cosim with its bridges
* ---------------------------------------------------------------------------
* Needs build/rtl/surslice_cal_wrap.so (make rtl). Vector order follows the
* wrapper: the first node of a vector is its most significant bit.
ABRIN [clkl rst_n q_hi q_lo] [d_clk d_rst_n d_q_hi d_q_lo] bridge_in
ACAL  [d_clk d_rst_n d_q_hi d_q_lo]
+ [d_cal d_done d_th4 d_th3 d_th2 d_th1 d_th0 d_tl4 d_tl3 d_tl2 d_tl1 d_tl0
+  d_code_hi4 d_code_hi3 d_code_hi2 d_code_hi1 d_code_hi0 d_coden_hi4 d_coden_hi3 d_coden_hi2 d_coden_hi1 d_coden_hi0
+  d_code_lo4 d_code_lo3 d_code_lo2 d_code_lo1 d_code_lo0 d_coden_lo4 d_coden_lo3 d_coden_lo2 d_coden_lo1 d_coden_lo0] controller
ABROUT [d_cal d_done d_th4 d_th3 d_th2 d_th1 d_th0 d_tl4 d_tl3 d_tl2 d_tl1 d_tl0
+  d_code_hi4 d_code_hi3 d_code_hi2 d_code_hi1 d_code_hi0 d_coden_hi4 d_coden_hi3 d_coden_hi2 d_coden_hi1 d_coden_hi0
+  d_code_lo4 d_code_lo3 d_code_lo2 d_code_lo1 d_code_lo0 d_coden_lo4 d_coden_lo3 d_coden_lo2 d_coden_lo1 d_coden_lo0]
+ [cal done th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0
+  code_hi4 code_hi3 code_hi2 code_hi1 code_hi0 coden_hi4 coden_hi3 coden_hi2 coden_hi1 coden_hi0
+  code_lo4 code_lo3 code_lo2 code_lo1 code_lo0 coden_lo4 coden_lo3 coden_lo2 coden_lo1 coden_lo0] bridge_out

* Bridge and d_cosim delays default to 1 ns, a quarter of the symbol time.
.model bridge_in  adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model controller d_cosim simulation="$ROOT/build/rtl/surslice_cal_wrap.so" delay=50p
