#!/usr/bin/env bash
set -u

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
# A sign-off run has a folder of its own, so that runs side by side never share a compiled image.
out="${SIGNOFF_DIR:-$root/build/ctrl}"
mkdir -p "$out"
cd "$root"

# ff_hot is left out, because a third corner brings the run to a whole
# minute of CPU time, the most the bench may take.
corners=(tt ss_cold)
names=(failures checks reset_unknowns)

# Cases that fail and stay in as listed misses, one "corner: case" a line. They are counted apart, and a
# listed case that no longer fails is a failure, so the list stays true.
listed="tests/ctrl/listed_misses.txt"
if [ ! -f "$listed" ]; then
  echo "no list of misses ($listed)" >&2
  exit 1
fi

# PARAMETER FILES
for corner in "${corners[@]}"; do
  if [ ! -f "tests/cases/model_params_$corner.txt" ]; then
    echo "no model parameters for $corner (tests/cases/model_params_$corner.txt)" >&2
    exit 1
  fi
done

# COMPILE
if ! iverilog -g2012 -Wall -o "$out/misdet_ctrl_tb.vvp" -s misdet_ctrl_tb \
    rtl/misdet_ctrl.sv model/misdet_domain.sv model/misdet_model.sv tests/ctrl/misdet_ctrl_tb.sv > "$out/compile.log" 2>&1; then
  cat "$out/compile.log"
  echo "controller testbench did not compile" >&2
  exit 1
fi

# RUN
# Each corner's own figures are printed as a summary line, so that only the
# totals below read as figures.
declare -A total=([failures]=0 [checks]=0 [reset_unknowns]=0 [listed_misses]=0)
for corner in "${corners[@]}"; do
  log="$out/misdet_ctrl_tb_$corner.log"
  vvp -n "$out/misdet_ctrl_tb.vvp" "+misdet_params=tests/cases/model_params_$corner.txt" \
    "+corner=$corner" > "$log" 2>&1
  status=$?
  echo "=== $corner"
  grep -Ev '^(failures|checks|reset_unknowns) = ' "$log"
  if [ "$status" -ne 0 ] || grep -q '^FATAL' "$log"; then
    echo "controller testbench stopped at $corner with status $status" >&2
    exit 1
  fi

  # A figure that is missing means the run ended early, which must fail.
  summary="$corner:"
  for name in "${names[@]}"; do
    value="$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log")"
    if [ "$(printf '%s\n' "$value" | grep -c .)" -ne 1 ]; then
      echo "controller testbench printed no single $name at $corner" >&2
      exit 1
    fi
    total[$name]=$(( total[$name] + value ))
    summary="$summary $name $value"
  done

  # LISTED MISSES
  # Every failure must be printed to be matched against the list; the testbench prints the first 40.
  failed="$out/failed_$corner.txt"
  sed -n 's/^FAIL at *[0-9.]* ns: \(.*\) (mode .*$/\1/p' "$log" | sed 's/[[:space:]]*$//; s/^/'"$corner"': /' > "$failed"
  if [ "$(wc -l < "$failed")" -lt "$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log")" ]; then
    echo "controller testbench printed fewer failures than it counted at $corner, so none is taken as listed" >&2
  else
    found=$(grep -cxF -f <(grep -v '^#' "$listed" | grep "^$corner: ") "$failed")
    total[failures]=$(( total[failures] - found ))
    total[listed_misses]=$(( total[listed_misses] + found ))
    summary="$summary listed_misses $found"
  fi
  while IFS= read -r case; do
    if ! grep -qxF "$case" "$failed"; then
      echo "listed miss no longer fails: $case"
      total[failures]=$(( total[failures] + 1 ))
    fi
  done < <(grep -v '^#' "$listed" | grep "^$corner: ")
  echo "$summary"
done

# FIGURES
for name in "${names[@]}" listed_misses; do
  echo "$name = ${total[$name]}"
done
