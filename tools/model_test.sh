#!/bin/bash
set -u
if [ $# -lt 1 ]; then
  echo "usage: model_test.sh DIR PATCH..." >&2
  exit 2
fi
dir=$1
shift
cases=tests/cases/model
bench=tests/model/cuelc_model_tb.sv
passed=0 failed=0

pass() { echo "PASS $1"; passed=$((passed + 1)); }
fail() { echo "FAIL $1"; failed=$((failed + 1)); }

rm -rf "$dir"; mkdir -p "$dir"
if ! iverilog -g2012 -o "$dir/tb.vvp" model/cuelc_model.sv "$bench"; then
  echo "model-test: the bench does not build"; exit 1
fi

# KNOWN ANSWERS
# The swapped file gives every point 1 the place of point 2, so it must give the same answers.
sed -e 's/^\(det_amp\|det_read\|fit_code\|fit_amp\)_1 /\1_swap /' \
    -e 's/^\(det_amp\|det_read\|fit_code\|fit_amp\)_2 /\1_1 /' \
    -e 's/^\(det_amp\|det_read\|fit_code\|fit_amp\)_swap /\1_2 /' \
    "$cases/law.params" > "$dir/swapped.params"
cat "$cases/band.params" "$cases/varactor_full.params" > "$dir/full.params"
for run in law:$cases/law.params swapped:$dir/swapped.params small_d:$cases/small_d.params \
    band:$cases/band.params full:$dir/full.params; do
  name=${run%%:*} params=${run#*:}
  model_case=$name; [ "$name" = swapped ] && model_case=law
  vvp -n "$dir/tb.vvp" +cuelc_params="$params" +model_case=$model_case > "$dir/$name.log" 2>&1
  status=$?
  grep '^FAIL ' "$dir/$name.log"
  if [ $status -eq 0 ] && grep -q '^cuelc_model_tb: PASS$' "$dir/$name.log" \
      && ! grep -q '^FAIL ' "$dir/$name.log"; then
    pass "$name: $(grep '^checks = ' "$dir/$name.log")"
  else
    fail "$name: exit $status, no PASS verdict (log: $dir/$name.log)"
  fi
done
for message in "vtune = 0.39 V is outside 0.4 to 1.3 V" "vtune = 1.4 V is outside 0.4 to 1.3 V" \
    "band is unknown"; do
  if grep -q "^cuelc_model: at .* $message$" "$dir/band.log"; then pass "band: message '$message'"
  else fail "band: no message '$message' (log: $dir/band.log)"; fi
done

# BAD PARAMETER FILES
# Each variant differs from law.params in one line and must stop the model at time zero.
sed '/^r_l /d' "$cases/law.params" > "$dir/missing_key.params"
sed 's/^r_l .*/r_l 370 ohm/' "$cases/law.params" > "$dir/garbled.params"
sed 's/^l_tank .*/l_tank/' "$cases/law.params" > "$dir/no_value.params"
{ cat "$cases/law.params"; echo "vdd 1.7"; } > "$dir/twice.params"
{ cat "$cases/law.params"; echo "iss_32 4e-3"; } > "$dir/unknown_key.params"
sed 's/^fit_code_2 .*/fit_code_2 0/' "$cases/law.params" > "$dir/fit_conflict.params"
# The band cases differ from band.params in one line.
sed '/^c_bit_2 /d' "$cases/band.params" > "$dir/missing_bit.params"
sed '/^r_l_band_9 /d' "$cases/band.params" > "$dir/missing_band_load.params"
sed '/^var_c_1 /d' "$cases/band.params" > "$dir/missing_var_c.params"
{ cat "$cases/band.params"; echo "var_vtune_4 1.5"; } > "$dir/var_gap.params"
sed 's/^var_vtune_2 .*/var_vtune_2 0.6/' "$cases/band.params" > "$dir/var_order.params"
sed 's/^var_vtune_0 .*/var_vtune_0 0.5/' "$cases/band.params" > "$dir/var_span.params"
sed 's/^c_bit_3 .*/c_bit_3 0/' "$cases/band.params" > "$dir/bit_zero.params"
# The full-bank cases differ from full.params in one line, or add its table to law.params.
sed '/^var_c_full_1 /d' "$dir/full.params" > "$dir/missing_full.params"
{ cat "$dir/full.params"; echo "var_c_full_3 0.1e-12"; } > "$dir/full_extra.params"
sed 's/^var_c_full_2 .*/var_c_full_2 -1e-15/' "$dir/full.params" > "$dir/full_negative.params"
cat "$cases/law.params" "$cases/varactor_full.params" > "$dir/full_alone.params"
for run in "absent:cannot open parameter file" "missing_key:missing key r_l" \
    "garbled:unparsed line 'r_l 370 ohm'" "no_value:unparsed line 'l_tank', want a name and a number" \
    "twice:key vdd given twice" "unknown_key:unknown key iss_32" \
    "fit_conflict:fit_amp_1 0.44 V and fit_amp_2 0.81 V at one code 0" \
    "missing_bit:missing key c_bit_2 (c_fixed is given on line" \
    "missing_band_load:missing key r_l_band_9 (r_l_band_0 is given on line" \
    "missing_var_c:missing key var_c_1 (c_fixed is given on line" \
    "var_gap:missing key var_vtune_3" \
    "var_order:var_vtune_2 = 0.6 V is not above var_vtune_1 = 0.7 V" \
    "var_span:var_vtune_0 to var_vtune_2 (0.5 to 1.3 V) must span vtune 0.4 to 1.3 V" \
    "bit_zero:c_bit_3 must be positive" \
    "missing_full:missing key var_c_full_1 (var_c_full_0 is given on line" \
    "full_extra:missing key var_vtune_3 (var_c_full_0 is given on line" \
    "full_negative:var_c_full_2 must not be negative" \
    "full_alone:missing key c_fixed (var_c_full_0 is given on line"; do
  name=${run%%:*} message=${run#*:}
  vvp -n "$dir/tb.vvp" +cuelc_params="$dir/$name.params" +model_case=law > "$dir/$name.log" 2>&1
  status=$?
  if [ $status -ne 0 ] && grep -q "^FATAL: .*$message" "$dir/$name.log" \
      && ! grep -q '^cuelc_model_tb: PASS$' "$dir/$name.log"; then
    pass "$name: exit $status, $(grep -m 1 -o 'cuelc_model: .*' "$dir/$name.log")"
  else
    fail "$name: exit $status, no fatal '$message' (log: $dir/$name.log)"
  fi
done
vvp -n "$dir/tb.vvp" +model_case=law > "$dir/no_plusarg.log" 2>&1
status=$?
if [ $status -ne 0 ] && grep -q '^FATAL: .*give +cuelc_params=PATH' "$dir/no_plusarg.log"; then
  pass "no_plusarg: exit $status"
else
  fail "no_plusarg: exit $status, no fatal (log: $dir/no_plusarg.log)"
fi

# DELIBERATE TEST BUGS
# Each is applied to a copy of model/, where the law, the band or the full case must run to its
# end and print FAIL.
for patch in "$@"; do
  slip=$(basename "$patch" .patch)
  copy=$dir/$slip
  mkdir -p "$copy"
  cp -r model "$copy/"
  if [ ! -f "$patch" ] || ! patch -s -p1 -d "$copy" < "$patch"; then
    fail "slip $slip: patch does not apply"; continue
  fi
  if ! iverilog -g2012 -o "$copy/tb.vvp" "$copy/model/cuelc_model.sv" "$bench"; then
    fail "slip $slip: the bench does not build"; continue
  fi
  vvp -n "$copy/tb.vvp" +cuelc_params="$cases/law.params" +model_case=law > "$copy/run.log" 2>&1
  vvp -n "$copy/tb.vvp" +cuelc_params="$cases/band.params" +model_case=band >> "$copy/run.log" 2>&1
  vvp -n "$copy/tb.vvp" +cuelc_params="$dir/full.params" +model_case=full >> "$copy/run.log" 2>&1
  if grep -q '^cuelc_model_tb: FAIL$' "$copy/run.log"; then
    first=$(grep -m 1 '^FAIL ' "$copy/run.log")
    pass "slip $slip caught: $(grep -c '^FAIL ' "$copy/run.log") checks fail, first $first"
  else
    fail "slip $slip not caught (log: $copy/run.log)"
  fi
done

echo "model-test: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
