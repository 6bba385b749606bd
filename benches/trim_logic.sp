.subckt trim_logic vdd clk rstn start hit c4 c3 c2 c1 c0 thr4 thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 rst_en done

* one threshold and no unknown band, because Icarus takes 0 to x and x to 1 as two rising edges
* and a time point inside a clock edge would give the search an extra clock
aadc [clk rstn start hit c4 c3 c2 c1 c0] [dclk drstn dstart dhit dc4 dc3 dc2 dc1 dc0] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
alogic [dclk drstn dstart dhit dc4 dc3 dc2 dc1 dc0] [dt4 dt3 dt2 dt1 dt0 dr4 dr3 dr2 dr1 dr0 den ddone] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search.vvp"]

* reset state while rstn is low
* the co-simulated logic's outputs are still 0 in the operating point, which would set threshold
* code 0 and trim 0 there, so the high bits are forced while rstn is low, as the logic's own
* asynchronous reset forces them (threshold 31, trim 16, reset disabled); a test holds these
* levels to the rtl's reset values
areset drstn dreset inverter
.model inverter d_inverter rise_delay=100p fall_delay=100p
aforce4 [dt4 dreset] ft4 force_high
aforce3 [dt3 dreset] ft3 force_high
aforce2 [dt2 dreset] ft2 force_high
aforce1 [dt1 dreset] ft1 force_high
aforce0 [dt0 dreset] ft0 force_high
aforcetrim [dr4 dreset] fr4 force_high
.model force_high d_or rise_delay=100p fall_delay=100p
ahigh [ft4 ft3 ft2 ft1 ft0 fr4] [lt4 lt3 lt2 lt1 lt0 lr4] high_at_reset
.model high_at_reset dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=2n t_fall=2n
alow [dr3 dr2 dr1 dr0 den ddone] [lr3 lr2 lr1 lr0 len done] low_at_reset
.model low_at_reset dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n

* output drivers into the code pins
rt4 lt4 thr4 1k
rt3 lt3 thr3 1k
rt2 lt2 thr2 1k
rt1 lt1 thr1 1k
rt0 lt0 thr0 1k
rr4 lr4 trim4 1k
rr3 lr3 trim3 1k
rr2 lr2 trim2 1k
rr1 lr1 trim1 1k
rr0 lr0 trim0 1k
ren len rst_en 1k

.ends
