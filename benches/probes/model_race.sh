#!/bin/sh
set -e
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

run() {
  name=$1
  shift
  iverilog "$@" -o "$work/$name.vvp" "$here/model_race.v" "$here/model_race_tb.v"
  printf '%-22s %s\n' "$name" "$(vvp -n "$work/$name.vvp" | grep checked)"
}

# REGISTER MODEL
run edge_pc_first
run edge_pcb_first       -DPCB_FIRST
run edge_lead20          -DSKEW=20
run edge_lag20           -DSKEW=-20
run edge_pc_first_dly    -gspecify
run edge_pcb_first_dly   -gspecify -DPCB_FIRST
run edge_lead20_dly      -gspecify -DSKEW=20
run edge_lead20_dly10    -gspecify -DSKEW=20 -DT_FALL=10
run edge_lag20_dly       -gspecify -DSKEW=-20

# EVALUATION LATCH MODEL
run eval_pc_first        -DEVAL_MODEL
run eval_pcb_first       -DEVAL_MODEL -DPCB_FIRST
run eval_lead20          -DEVAL_MODEL -DSKEW=20
run eval_lag20           -DEVAL_MODEL -DSKEW=-20
run eval_pc_first_dly    -DEVAL_MODEL -gspecify
run eval_pcb_first_dly   -DEVAL_MODEL -gspecify -DPCB_FIRST
run eval_lead20_dly      -DEVAL_MODEL -gspecify -DSKEW=20
run eval_lag20_dly       -DEVAL_MODEL -gspecify -DSKEW=-20
