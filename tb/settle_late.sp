nitpick-zero settling at the first strobe: the first flop resolves late and the LNA turns off at E1
* The search logic with its first synchroniser flop a period late. This model comes before the
* channel's own, so ngspice takes it; the post-script fails unless the LNA turned off at E1.
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_late.vvp"] delay=100p irreversible=1
.include settle_run.sp
.end
