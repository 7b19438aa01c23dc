#!/bin/bash
set -u
cases=tests/cases/tune_err
dir=build/tune-err-test
missed=0
rm -rf "$dir"; mkdir -p "$dir"

# check SCRIPT CASE FIGURE WANT: the figure within 1e-3 of its known answer
check() {
  awk -f "$1" "$cases/$2_model.txt" "$cases/$2_tune.log" 2>/dev/null \
    | awk -v n="$3" -v w="$4" '$1 == n { v = $3; c++ }
        END { if (c == 1 && v - w < 1e-3 && w - v < 1e-3) exit 0; exit 1 }'
}

# run SCRIPT: every known answer; prints the first that fails
run() {
  while read -r name figure want; do
    check "$1" "$name" "$figure" "$want" || { echo "FAIL $name $figure (want $want)"; return 1; }
  done < "$cases/answers.txt"
  # a missing point must fail
  grep -v '^tune 8 0.85 ' "$cases/early_tune.log" > "$dir/missing_tune.log"
  if awk -f "$1" "$cases/early_model.txt" "$dir/missing_tune.log" > /dev/null 2>&1; then
    echo "FAIL missing point not refused"; return 1
  fi
  return 0
}

# CLEAN SCRIPT
if run benches/lib/tune_err.awk; then
  echo "tune_err: $(wc -l < "$cases/answers.txt") known answers and a missing point pass"
else
  missed=$((missed + 1))
fi

# DELIBERATE TEST BUGS
for patch in "$cases"/*.patch; do
  slip=$(basename "$patch" .patch)
  mkdir -p "$dir/$slip/benches/lib"
  cp benches/lib/tune_err.awk "$dir/$slip/benches/lib/"
  if ! patch -s -p1 -d "$dir/$slip" < "$patch"; then
    echo "slip $slip: patch does not apply"; missed=$((missed + 1)); continue
  fi
  if out=$(run "$dir/$slip/benches/lib/tune_err.awk"); then
    echo "slip $slip not caught"; missed=$((missed + 1))
  else
    echo "slip $slip caught: $out"
  fi
done
echo "tune_err: $missed missed"
[ "$missed" -eq 0 ]
