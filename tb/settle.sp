nitpick-zero settling at the first strobe: the LNA turns off at E0, the clock stops after E1
.include settle_run.sp
.end
