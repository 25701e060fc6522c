import measure


LEVELS = 81


def main():
    waves, time, vdd = measure.run_record("comparator.dat")
    threshold = measure.staircase_threshold(time, measure.vector(waves, "v(clk)"), measure.vector(waves, "input"),
                                            measure.vector(waves, "decision"), vdd, LEVELS)
    # The search trims BBOUT to where the comparator turns, so its offset is minus that threshold.
    measure.report({"cmp_offset_mv": -threshold * 1e3, "cmp_offset_abs_mv": abs(threshold) * 1e3})


if __name__ == "__main__":
    measure.run(main)
