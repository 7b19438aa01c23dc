# ONE NETLIST FOR EVERY RUN
# chip.cir holds the whole circuit of one corner and sample; every deck includes it unchanged.
chip_setup() {
  root=$(pwd)
  dir=${SIGNOFF_DIR:-${1:?no SIGNOFF_DIR and no folder given}}
  : "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_TEMP:?}"
  search=$root/build/model/trim_on_model.vvp
  [ -f "$search" ] || { echo "Error: $search is missing (make trim-model)" >&2; exit 1; }
  mkdir -p "$dir"
  cd "$dir"
  printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > .spiceinit
  awk '/^\.subckt sky130_fd_sc_hd__(inv_1|inv_2|buf_2) /,/^\.ends/' \
    "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > kit_cells.spice
  [ "$(grep -c "^\.subckt" kit_cells.spice)" = 3 ] || { echo "Error: the kit's inv_1, inv_2 and buf_2 were not found" >&2; exit 1; }
  {
    echo "* cuelc whole circuit, one sample"
    for f in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$dir/kit_cells.spice" \
             "$root/spice/cuelc_tune.spice" "$root/spice/cuelc.spice" "$root"/benches/lib/{iref,detref,ibuf,clk,kick,mixer,band,chip}.spice; do
      [ -f "$f" ] || { echo "Error: $f is missing" >&2; exit 1; }
      echo ".include $f"
    done
  } > chip.cir
  # the bench's tail reference, PTAT from 40 uA at 25 C
  iref=$(awk -v t="$SIGNOFF_TEMP" 'BEGIN { printf "%.6e", 40e-6 * (t + 273.15) / 298.15 }')
}

# deck TITLE < CONTROL LINES > NAME.sp
chip_deck() {
  echo "cuelc: $1"
  echo ".include $dir/chip.cir"
  echo ".control"
  echo "setcs sourcepath = ( \$sourcepath $root/benches/lib )"
  echo "let chip_vdd = $SIGNOFF_VDD"
  echo "let chip_iref = $iref"
  echo "let pick_stop = 48n"
  [ -z "${chip_band:-}" ] || echo "alterparam band = $chip_band"
  cat
  echo ".endc"
  echo ".end"
}

# chip_run NAME: ngspice on NAME.sp; any error line fails the bench
chip_run() {
  ngspice -b "$1.sp" > "$1.log" 2>&1 || { tail -20 "$1.log"; echo "Error: ngspice failed on $1.sp" >&2; exit 1; }
  if grep -E '^(Error|ERROR)' "$1.log"; then echo "Error: the $1 run failed (log $dir/$1.log)" >&2; exit 1; fi
}

# chip_value NAME FILE: the one "NAME = number" line of FILE
chip_value() {
  awk -v n="$1" '$1 == n && $2 == "=" { v = $3; c++ } END { if (c != 1) exit 1; print v }' "$2" \
    || { echo "Error: no single '$1 = ' line in $2" >&2; return 1; }
}

# CHARACTERISATION AND SEARCH ON THE MODEL
# leaves cuelc_params.txt, search.log, model_code and model_mv
chip_search() {
  # chip_tuning=1 adds the varactor's running ends (model_check)
  { [ -z "${chip_tuning:-}" ] || echo "set chip_char_tuning"; echo "chip_char"; } \
    | chip_deck "characterisation in place" > char.sp
  chip_run char
  grep '^model_param ' char.log | sed 's/^model_param //' > cuelc_params.txt
  chip_band=$(awk '$1 == "chip_band" { print $2 }' char.log)
  [[ $chip_band =~ ^[0-9]+$ ]] && [ "$chip_band" -le 15 ] \
    || { echo "Error: char.log names no band (chip_band '$chip_band')" >&2; exit 1; }
  [ "$(wc -l < cuelc_params.txt)" -ge 100 ] || { echo "Error: too few model parameters in char.log" >&2; exit 1; }
  chip_band_low=$(awk '$1 == "chip_band_low" { print $2 }' char.log)
  chip_band_high=$(awk '$1 == "chip_band_high" { print $2 }' char.log)
  [[ $chip_band_low =~ ^[0-9]+$ && $chip_band_high =~ ^[0-9]+$ ]] \
    || { echo "Error: char.log names no channel bands" >&2; exit 1; }
  vvp -n "$search" +cuelc_params=cuelc_params.txt +cuelc_band="$chip_band" \
    +cuelc_channel_low="$chip_band_low" +cuelc_channel_high="$chip_band_high" > search.log 2>&1 \
    || { tail -20 search.log; echo "Error: the search on the model failed" >&2; exit 1; }
  model_code=$(chip_value model_code search.log)
  model_mv=$(chip_value model_amp_mv search.log)
  [[ $model_code =~ ^[0-9]+$ ]] && [ "$model_code" -le 31 ] \
    || { echo "Error: model_code '$model_code' is not a code" >&2; exit 1; }
}
