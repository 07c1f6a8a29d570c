#!/bin/sh
# Runs the second-review study decks, each in a run folder of its own, and prints their figures.
set -eu

here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
[ -r "$library" ] || { echo "run.sh: cannot read $library" >&2; exit 1; }
command -v ngspice >/dev/null 2>&1 || { echo "run.sh: ngspice is not installed" >&2; exit 1; }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
trap 'exit 1' INT TERM
figures=$work/figures
: > "$figures"

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# one ngspice run: label, deck, model section (or none), temperature, VIN, then the figures it must print
run() {
  label=$1 deck=$2 section=$3 temp=$4 vdd=$5
  shift 5
  folder=$work/$label
  mkdir "$folder"
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
  {
    [ "$section" = none ] || printf '.lib %s %s\n' "$library" "$section"
    printf '.temp %s\n.param vdd=%s\n' "$temp" "$vdd"
  } > "$folder/corner.spice"
  cp "$here/$deck" "$folder/"

  # ngspice exits 0 after most errors, so an error line voids the run as well
  if ! (cd "$folder" && OMP_NUM_THREADS=1 ngspice -b "$deck" > run.log 2>&1) ||
     grep -q '^Error' "$folder/run.log"; then
    tail -n 20 "$folder/run.log" >&2
    fail "ngspice failed on $deck ($label)"
  fi

  for name in "$@"; do
    value=$(awk -v name="$name" '
      $1 == name && $2 == "=" && $3 ~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/ { value = $3 }
      END { if (value != "") print value }' "$folder/run.log")
    [ -n "$value" ] || fail "$deck ($label) printed no $name"
    echo "$label.$name = $value" | tee -a "$figures"
  done
}

# case 1, start-up with an undriven pass gate at fs_hot
run startup_fs_hot startup_peak.sp fs 125 1.95 \
  ground_leak_peak_v ground_leak_t132_us vin_leak_peak_v vin_leak_t132_us \
  holdoff_peak_v holdoff_vsg_max_v

# case 2, settle time of a reference stuck at 0 V
run settle settle_zero.sp none 27 1.8 \
  dead_final_v dead_settle_naive_us live_final_v live_settle_naive_us live_settle_us
if grep -q '^dead_settle_us' "$work/settle/run.log"; then
  fail "the guarded settle figure was printed for a reference that ends at 0 V"
fi

# case 4, res_xhigh_po at the typical, res-low and res-high sections
for section in tt ll hh; do
  run "xhigh_$section" xhigh_corners.sp "$section" 27 1.8 \
    r_m40_kohm r_27_kohm r_125_kohm \
    r_declared_m40_kohm r_declared_27_kohm r_declared_125_kohm \
    ibias_flat_m40_ua ibias_flat_27_ua ibias_flat_125_ua \
    ibias_m40_ua ibias_27_ua ibias_125_ua
done

# case 4 budget
# IBIAS is the bench current of each section and temperature, 1 uA at tt and 27 C. The mirrored
# branches draw 19 uA at 1 uA, the divider draws 1.2 V over its resistance, and iq allows 30 uA.
awk '
  { value[$1] = $3 }
  END {
    for (v = 0; v < 2; v++) {
      model = v ? "declared" : "ngspice"
      resistance = v ? "r_declared_" : "r_"
      bias = v ? "ibias_" : "ibias_flat_"
      typical = value["xhigh_tt." resistance "27_kohm"]
      worst = 0
      for (s = 0; s < 2; s++) {
        for (t = 0; t < 2; t++) {
          section = s ? "hh" : "ll"
          temp = t ? "125" : "m40"
          r = value["xhigh_" section "." resistance temp "_kohm"]
          ibias = value["xhigh_" section "." bias temp "_ua"]
          printf "budget.ratio_%s_%s_%s = %.4f\n", s ? "high" : "low", temp, model, r / typical
          iq = 1200 / r + 19 * ibias
          if (iq > worst) { worst = iq; divider = 1200 / r; largest = ibias }
        }
      }
      printf "budget.divider_worst_%s_ua = %.3f\n", model, divider
      printf "budget.ibias_worst_%s_ua = %.3f\n", model, largest
      printf "budget.iq_worst_%s_ua = %.2f\n", model, worst
    }
    printf "budget.mirrored_max_at_1ua_ua = %.2f\n", (30 - divider) / largest
  }' "$figures" | tee "$work/budget"

[ "$(grep -c ' = ' "$work/budget")" -eq 15 ] || fail "the budget is missing figures"
