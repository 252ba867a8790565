* macro_tb.inc: the bench around the whole macro, shared by the whole-circuit benches (wake, dc, overload).
* The deck that includes it defines, before the include:
*   .param u_fs=...          differential DC input in FS (1 V differential peak)
*   vpd_s pd_s 0 ...         the power-down waveform at VDDD levels (high = asleep)
*   vdda_s vdda 0 ...        the VDDA supply (a ramp or a constant), vddd_s vddd 0 ... likewise
*   vclk_s clk_s 0 ...       the clock source (a pulse, or build/clock.inc)
*   .model seqm d_cosim simulation="ivlng" sim_args=["<abs path>/build/seq.vvp"]
* and the analysis. Sources reach the pins through their real source impedance and edges.

* ---- references: 50 Ohm and 100 nF each, already settled when the run starts ----
vrefp_s refp_s 0 1.1
rrefp refp_s VREFP 50
crefp VREFP 0 100n ic=1.1
vrefn_s refn_s 0 0.1
rrefn refn_s VREFN 50
crefn VREFN 0 100n ic=0.1
vvcm_s vcm_s 0 0.6
rvcm vcm_s VCM 50
cvcm VCM 0 100n ic=0.6

* ---- input: 1 kOhm a side around 0.6 V ----
* A deck that steps its input sets t_step and u_step_fs after the include, where the later .param
* wins: u_fs until t_step, then u_step_fs within 10 ns. Other decks keep the plain DC sources.
.param t_step=0 u_step_fs=u_fs
.if (t_step > 0)
vinp_s inp_s 0 pwl(0 {0.6 + u_fs/2} {t_step} {0.6 + u_fs/2} {t_step + 10n} {0.6 + u_step_fs/2})
rinp inp_s INP 1k
vinn_s inn_s 0 pwl(0 {0.6 - u_fs/2} {t_step} {0.6 - u_fs/2} {t_step + 10n} {0.6 - u_step_fs/2})
rinn inn_s INN 1k
.else
vinp_s inp_s 0 {0.6 + u_fs/2}
rinp inp_s INP 1k
vinn_s inn_s 0 {0.6 - u_fs/2}
rinn inn_s INN 1k
.endif

* ---- clock through 50 Ohm: the deck's source clk_s, 512 kHz, 50 %, 2 ns edges, first rise at 1 us ----
rclk clk_s CLK 50
rpd pd_s PD 50

* ---- the sequencer in co-simulation (Icarus through d_cosim) ----
* Input bridges at half VDDD, 0.5 ns late. With 1 ns the CLK event (1 ns to the threshold plus
* 1 ns) falls on the pulse's own corner, and the step collapses ("timestep too small").
* d is the macro's OUT, which the overload detector reads: a tied d would look like a run of
* equal bits and reset the integrators every K clocks.
aseq_in [CLK PD BOK OUT] [clk_d pd_d bok_d out_d] seq_adc
.model seq_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.5n fall_delay=0.5n
aseq [clk_d pd_d bok_d out_d] [bias_en_d int_rst_d chop_en_d clk_en_d ready_d] seqm
aseq_out [bias_en_d int_rst_d chop_en_d clk_en_d ready_d] [bias_en_a int_rst_a chop_en_a clk_en_a ready_a] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.5n t_fall=0.5n input_load=1f
* kit buffers on VDDD after the bridges: the sequencer's real output stages
xbuf_bias_en BIAS_EN bias_en_a vddd 0 sg13g2_buf_1
xbuf_int_rst INT_RST int_rst_a vddd 0 sg13g2_buf_1
xbuf_chop_en CHOP_EN chop_en_a vddd 0 sg13g2_buf_1
xbuf_clk_en CLK_EN clk_en_a vddd 0 sg13g2_buf_1
xbuf_ready READY ready_a vddd 0 sg13g2_buf_1
cready READY 0 50f
cout OUT 0 50f

* ---- the macro ----
xdut vdda vddd 0 INP INN VREFP VREFN VCM CLK BIAS_EN INT_RST CHOP_EN CLK_EN OUT BOK dsm_core
