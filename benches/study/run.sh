#!/bin/bash
set -euo pipefail

if [ $# -lt 2 ]; then
    echo "usage: $0 DECK tt|ss|ss_cold|ff_cold|ff_hot [NAME=VALUE ...]" >&2
    exit 2
fi
deck=$1
corner=$2
shift 2
study=$(cd "$(dirname "$0")" && pwd)

case $corner in
    tt)      section=mos_tt temp=25  vdd=1.2 ;;
    ss)      section=mos_ss temp=125 vdd=1.08 ;;
    ss_cold) section=mos_ss temp=-40 vdd=1.08 ;;
    ff_cold) section=mos_ff temp=-40 vdd=1.32 ;;
    ff_hot)  section=mos_ff temp=125 vdd=1.32 ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

# MISMATCH
# SEED=N takes the corner's mismatch section and draws sample N.
seed_line=""
if [ -n "${SEED:-}" ]; then
    [[ $SEED =~ ^[1-9][0-9]*$ ]] || { echo "SEED must be a positive number" >&2; exit 2; }
    section=${section}_mismatch
    seed_line=".option seed=$SEED"
fi

# PDK_ROOT as the Makefile sets it
if [ -z "${PDK_ROOT:-}" ]; then
    PDK_ROOT=$(env -u PDK_ROOT make -s --no-print-directory -C "$study/../.." pdk-root)
fi
export PDK_ROOT

# RUN FOLDER
# KEEP_RUN=1 keeps it, to read deck.cir and the output files afterwards.
run=$(mktemp -d)
if [ "${KEEP_RUN:-0}" = 1 ]; then
    trap 'echo "run folder kept: $run" >&2' EXIT
else
    trap 'rm -rf "$run"' EXIT
fi
trap 'exit 1' INT TERM

cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
mkdir "$run/study"
cp "$study"/*.sp "$run/study/"

# CELL UNDER TEST
# cycle.cir meters el_bbl_buf_x1_dut, which is the study copy unless DUT names
# another netlist of the buffer, such as the one that signoff extract writes.
dut=${DUT:-$study/el_bbl_buf_x1.sp}
[ -f "$dut" ] || { echo "no netlist $dut" >&2; exit 2; }
sed -E 's/^\.subckt[[:space:]]+el_bbl_buf_x1[[:space:]]/.subckt el_bbl_buf_x1_dut /I' "$dut" > "$run/study/dut.sp"
grep -qi '^\.subckt el_bbl_buf_x1_dut ' "$run/study/dut.sp" || { echo "$dut holds no subcircuit el_bbl_buf_x1" >&2; exit 2; }

# MUX UNDER TEST
# mux_standby.cir includes study/mux.sp, which MUX names (default the study copy).
mux=${MUX:-$study/el_bbl_mux2_x1.sp}
[ -f "$mux" ] || { echo "no netlist $mux" >&2; exit 2; }
grep -qi '^\.subckt el_bbl_mux2_x1 ' "$mux" || { echo "$mux holds no subcircuit el_bbl_mux2_x1" >&2; exit 2; }
cp "$mux" "$run/study/mux.sp"

# CONVERTER UNDER TEST
# CVT names another netlist of el_cvt_tbuf_x1, such as a study variant.
if [ -n "${CVT:-}" ]; then
    [ -f "$CVT" ] || { echo "no netlist $CVT" >&2; exit 2; }
    grep -qi '^\.subckt el_cvt_tbuf_x1 ' "$CVT" || { echo "$CVT holds no subcircuit el_cvt_tbuf_x1" >&2; exit 2; }
    cp "$CVT" "$run/study/el_cvt_tbuf_x1.sp"
fi

# CORNER LINES BEFORE .END
# The deck's own .param vdd is a default, and the last .param wins.
{
    sed '/^\.end\s*$/d' "$deck"
    echo ".lib cornerMOSlv.lib $section"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    [ -z "$seed_line" ] || echo "$seed_line"
    for setting in "$@"; do echo ".param $setting"; done
    echo ".end"
} > "$run/deck.cir"

cd "$run"
OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b deck.cir
