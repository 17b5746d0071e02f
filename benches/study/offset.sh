#!/bin/bash
set -euo pipefail

if [ $# -lt 2 ]; then
    echo "usage: $0 tt|ss|ff_cold|ff_hot SAMPLES [NETLIST [FIRST_SEED]]" >&2
    echo "  JOBS=N runs N ngspice at once (1), MISMATCH=all|boost|rest picks the devices that get mismatch (all)" >&2
    exit 2
fi
corner=$1
samples=$2
study=$(cd "$(dirname "$0")" && pwd)
netlist=${3:-$study/el_bbl_buf_x1.sp}
first=${4:-1}
jobs=${JOBS:-1}
mismatch=${MISMATCH:-all}

case $corner in
    tt)      section=mos_tt temp=25  vdd=1.2 ;;
    ss)      section=mos_ss temp=125 vdd=1.08 ;;
    ff_cold) section=mos_ff temp=-40 vdd=1.32 ;;
    ff_hot)  section=mos_ff temp=125 vdd=1.32 ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
case $mismatch in
    all|boost|rest) ;;
    *) echo "MISMATCH must be all, boost or rest" >&2; exit 2 ;;
esac
[[ $samples =~ ^[1-9][0-9]*$ ]] || { echo "SAMPLES must be a positive count" >&2; exit 2; }
[[ $first =~ ^[1-9][0-9]*$ ]] || { echo "FIRST_SEED must be a positive number" >&2; exit 2; }
[ -f "$netlist" ] || { echo "no netlist $netlist" >&2; exit 2; }

# PDK_ROOT as the Makefile sets it
if [ -z "${PDK_ROOT:-}" ]; then
    PDK_ROOT=$(env -u PDK_ROOT make -s --no-print-directory -C "$study/../.." pdk-root)
fi
export PDK_ROOT

top=$(mktemp -d)
if [ "${KEEP_RUN:-0}" = 1 ]; then
    trap 'echo "run folders kept: $top" >&2' EXIT
else
    trap 'rm -rf "$top"' EXIT
fi
trap 'exit 1' INT TERM

# CELL UNDER TEST
# The equaliser is added where the netlist has none. An extracted netlist gets it
# as two single fingers in opposite directions, as drawn, because with ng=2 the
# model gives the drain the shared inner diffusion and Y a smaller junction than Y_N.
awk -v mismatch="$mismatch" '
    function device(line,    field, boost) {
        split(tolower(line), field)
        if (field[1] ~ /^x/ && field[6] ~ /^sg13_lv_/) {
            boost = (field[3] == "y" || field[3] == "y_n")
            if ((mismatch == "boost" && !boost) || (mismatch == "rest" && boost)) { line = line " mm_ok=0" }
        }
        return line
    }
    {
        split(tolower($0), field)
        if (field[6] == "sg13_lv_pmos" && field[3] == "pc" && field[2] field[4] ~ /^(yy_n|y_ny)$/) { equaliser = 1 }
        if (field[1] ~ /^x/ && / ad=/) { extracted = 1 }
    }
    /^\.ends/ && !equaliser {
        if (extracted) {
            print device("XEQUAL   Y   PC Y_N VDD sg13_lv_pmos w=1.0u l=0.13u")
            print device("XEQUAL_N Y_N PC Y   VDD sg13_lv_pmos w=1.0u l=0.13u")
        } else {
            print device("XEQUAL   Y   PC Y_N VDD sg13_lv_pmos w=2.0u l=0.13u ng=2")
        }
        added = 1
    }
    { print device($0) }
    END { if (added) print "equaliser added to the copy of the cell" > "/dev/stderr" }
' "$netlist" > "$top/cell.sp"

# One folder per run, with the corner lines before .end as in run.sh.
prepare() {
    local folder=$1 models=$2
    shift 2
    mkdir "$folder"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$top/cell.sp" "$folder/"
    {
        sed '/^\.end\s*$/d' "$study/offset.cir"
        echo ".lib cornerMOSlv.lib $models"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        for line in "$@"; do echo "$line"; done
        echo ".end"
    } > "$folder/deck.cir"
}

simulate() {
    (cd "$1" && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b deck.cir > run.log 2>&1) || true
}

figure() {
    sed -n "s/^$2 = \(\S*\)\s*$/\1/p" "$1/run.log" | tail -1
}

# NOMINAL GATE
prepare "$top/nominal" "$section" ".param probe=0.02"
simulate "$top/nominal"
gain=$(figure "$top/nominal" gain)
nominal_flip=$(figure "$top/nominal" flip_mV)
if [ -z "$gain" ] || [ -z "$nominal_flip" ] || [ "$(figure "$top/nominal" bracket_errors)" != 0 ]; then
    echo "the nominal run failed, see its run.log (KEEP_RUN=1)" >&2
    exit 1
fi
echo "nominal $corner gain=$gain flip_mV=$nominal_flip offset_mV=$(awk -v g="$gain" -v f="$nominal_flip" 'BEGIN { printf "%.3f", g*f }')"

# SAMPLES
# .option seed draws the mismatch once per load and again on every reset, so
# the sample stays the same throughout the bisection.
sample() {
    local seed=$1 folder=$top/seed_$1
    prepare "$folder" "${section}_mismatch" ".option seed=$seed"
    simulate "$folder"
    local flip own errors
    flip=$(figure "$folder" flip_mV)
    own=$(figure "$folder" own_diff_mV)
    errors=$(figure "$folder" bracket_errors)
    if [ -z "$flip" ] || [ -z "$own" ] || [ "$errors" != 0 ]; then
        echo "sample $seed failed in $folder/run.log"
    else
        awk -v s="$seed" -v g="$gain" -v f="$flip" -v o="$own" \
            'BEGIN { printf "sample %d flip_mV=%.3f offset_mV=%.3f own_mV=%.3f\n", s, f, g*f, o }'
    fi > "$folder/line"
}

last=$((first + samples - 1))
for seed in $(seq "$first" "$last"); do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
        wait -n || true
    done
    sample "$seed" &
done
wait

for seed in $(seq "$first" "$last"); do
    cat "$top/seed_$seed/line" 2>/dev/null || echo "sample $seed wrote nothing"
done | tee "$top/samples"

tclsh "$study/offset_summary.tcl" "$samples" < "$top/samples"
