#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build}/sar
rm -rf "$work"
mkdir -p "$work"

sources=("$root/rtl/sar_cal.sv" "$root/model/rx_i_model.sv" "$root/tb/sar/sar_bench.sv")

# The ideal code needs the model without noise, segment errors or offsets at the comparator.
ideal=(+noise_nv=0 +cmp_noise_mv=0 +cal_noise_mv=0 +cmp_offset_mv=0 +lna_shift_mv=0 +offset_mv=0
       +dac_error_0=0 +dac_error_1=0 +dac_error_2=0 +dac_error_3=0 +dac_error_4=0 +dac_error_5=0
       +seed=1)

fail() {
  echo "$1" >&2
  exit 1
}

# NAME = N, from the one line 'KEY = N' of a log
figure() {
  python3 "$root/tb/sar/figure.py" "$@" || exit 1
}

# ICARUS
iverilog -g2012 -Wall -o "$work/sar_bench.vvp" "${sources[@]}" > "$work/icarus_build.log" 2>&1 \
  || { cat "$work/icarus_build.log" >&2; fail "Icarus build of the bench failed"; }
vvp -n "$work/sar_bench.vvp" "${ideal[@]}" > "$work/icarus.log" 2>&1 \
  || { tail -n 20 "$work/icarus.log" >&2; fail "Icarus run of the bench failed"; }
figure "$work/icarus.log" failures failures
figure "$work/icarus.log" calibrations calibrations
figure "$work/icarus.log" checks checks

# VERILATOR
verilator --binary --timescale 1ns/1ps -Wall -j 2 --top-module sar_bench -Mdir "$work/verilator" \
  -o sar_bench "${sources[@]}" > "$work/verilator_build.log" 2>&1 \
  || { grep -E '%(Error|Warning)' "$work/verilator_build.log" >&2 || tail -n 20 "$work/verilator_build.log" >&2
       fail "Verilator build of the bench failed"; }
"$work/verilator/sar_bench" "${ideal[@]}" > "$work/verilator.log" 2>&1 \
  || { tail -n 20 "$work/verilator.log" >&2; fail "Verilator run of the bench failed"; }
figure "$work/verilator.log" failures verilator_failures
figure "$work/verilator.log" calibrations verilator_calibrations
figure "$work/verilator.log" checks verilator_checks

# RESET TEST
iverilog -g2012 -Wall -o "$work/sar_reset_test.vvp" "$root/rtl/sar_cal.sv" "$root/tb/sar/sar_reset_test.sv" \
  > "$work/reset_build.log" 2>&1 || { cat "$work/reset_build.log" >&2; fail "Icarus build of the reset test failed"; }
vvp -n "$work/sar_reset_test.vvp" > "$work/reset.log" 2>&1 \
  || { tail -n 20 "$work/reset.log" >&2; fail "Icarus run of the reset test failed"; }
figure "$work/reset.log" reset_unknowns reset_unknowns
figure "$work/reset.log" samples reset_samples
