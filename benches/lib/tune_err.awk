  FNR == NR { model[$2 " " $3] = $4; next }
  $1 == "tune" { key = $2 " " $3; if ($4 > 0 && (key in model)) { seen[key] = $4; n++ } }
  END {
    if (n != 18) { print "Error: " n " of 18 tuning points ran" > "/dev/stderr"; exit 1 }
    split("0 5 7 8 10 15", bands, " ")
    split("0.40 0.85 1.30", points, " ")
    worst_f = -1; worst_step = -1; worst_span = -1
    for (i = 1; i <= 6; i++) for (j = 1; j <= 3; j++) {
      k = bands[i] " " points[j]
      e = (model[k] - seen[k]) / seen[k] * 100
      printf "tune_f_mhz = %.3f\ntune_model_f_mhz = %.3f\n", seen[k] / 1e6, model[k] / 1e6
      if (e < 0) e = -e
      if (e > worst_f) worst_f = e
      if (i > 1) {
        p = bands[i - 1] " " points[j]
        e = ((model[p] - model[k]) - (seen[p] - seen[k])) / 1e6
        printf "step_err_signed_mhz = %.4f\n", e
        if (e < 0) e = -e
        if (e > worst_step) worst_step = e
      }
    }
    for (i = 1; i <= 6; i++) {
      lo = bands[i] " 0.40"; hi = bands[i] " 1.30"
      e = ((model[lo] - model[hi]) - (seen[lo] - seen[hi])) / 1e6
      printf "span_mhz = %.3f\nspan_err_signed_mhz = %.4f\n", (seen[lo] - seen[hi]) / 1e6, e
      if (e < 0) e = -e
      if (e > worst_span) worst_span = e
    }
    printf "f_err_pct = %.4f\nstep_err_mhz = %.4f\nspan_err_mhz = %.4f\n", worst_f, worst_step, worst_span
  }
