#!/bin/bash
set -u
if [ $# -lt 3 ]; then
  echo "usage: slip_test.sh DECK DIR PATCH..." >&2
  exit 2
fi
deck=$1 dir=$2
shift 2
name=$(basename "$deck" .sp)
missed=0

# CLEAN DECK
rm -rf "$dir"; mkdir -p "$dir"
ngspice -b "$deck" > "$dir/clean.log" 2>&1
grep '^FAIL ' "$dir/clean.log"
checks=$(grep -c '^PASS ' "$dir/clean.log")
if grep -q "^$name: PASS\$" "$dir/clean.log" && ! grep -q '^FAIL ' "$dir/clean.log"; then
  echo "$deck: $checks checks pass"
else
  echo "$deck: no PASS verdict (log: $dir/clean.log)"; missed=$((missed + 1))
fi

# DELIBERATE TEST BUGS
for patch in "$@"; do
  slip=$(basename "$patch" .patch)
  copy=$dir/$slip
  if [ ! -f "$patch" ]; then
    echo "slip $slip: no file $patch"; missed=$((missed + 1)); continue
  fi
  mkdir -p "$copy/benches" "$copy/tests"
  cp -r benches/lib "$copy/benches/"; cp -r tests/cases "$copy/tests/"
  if ! patch -s -p1 -d "$copy" < "$patch"; then
    echo "slip $slip: patch does not apply"; missed=$((missed + 1)); continue
  fi
  (cd "$copy" && ngspice -b "$deck" > run.log 2>&1)
  if grep -q "^$name: FAIL\$" "$copy/run.log"; then
    echo "slip $slip caught: $(grep -m 1 '^FAIL ' "$copy/run.log")"
  else
    echo "slip $slip not caught (log: $copy/run.log)"; missed=$((missed + 1))
  fi
done

echo "$name: $checks checks, $# slips, $missed missed"
[ "$missed" -eq 0 ]
