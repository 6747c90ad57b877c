#!/usr/bin/env bash
# usage: scripts/loop_behavioural.sh [run_name] [phase_step_ps] [ncycles]
# phase_step_ps > 0 means ref arrives before fbc (feedback late)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-step300}
phase_ps=${2:-300}
ncycles=${3:-40}
band=${BAND:-15}
code=${CODE:-128}
kp=${KP:-8}
ki_shift=${KI_SHIFT:-8}
n_nominal=${N_NOMINAL:-20}
band_code=${BAND_CODE:-176}

folder=$root/build/loop_behavioural/$run
rm -rf "$folder"
mkdir -p "$folder"
cd "$folder"

cat > .spiceinit <<'INIT'
set num_threads=1
set ng_nomodcheck
INIT

iverilog -g2012 -o gista_cosim.vvp -s gista_cosim \
  -P gista_cosim.BAND="$band" -P gista_cosim.CODE="$code" -P gista_cosim.KP="$kp" \
  -P gista_cosim.KI_SHIFT="$ki_shift" -P gista_cosim.N_NOMINAL="$n_nominal" \
  -P gista_cosim.BAND_CODE="$band_code" \
  "$root/rtl/gista_cosim.sv" "$root/rtl/gista_loop_filter.sv" 2> iverilog.log

# the run folder gets its own copy of the deck, with the step and length of this run
sed -e "s|phase_step=300p|phase_step=${phase_ps}p|" \
    -e "s|ncycles=40|ncycles=${ncycles}|" \
    -e "s|^\.include \([a-z_]*\.sp\)|.include $root/bench/\1|" \
    -e "s|^\.include \.\./|.include $root/|" \
    "$root/bench/loop_behavioural.sp" > run.sp

TIMEFORMAT="%U %S"
{ time ngspice -b run.sp > run.log 2>&1 ; } 2> cpu.txt || true

grep -q "^loop_complete = 1" run.log || { echo "run $run did not reach its stop time"; exit 1; }
grep "^phase0_ps\|^loop_stop_ns" run.log
awk '{printf "cpu_s = %.1f\n", $1 + $2}' cpu.txt

python3 - ctrl_log.csv "$n_nominal" <<'PY'
import csv, sys
rows = list(csv.DictReader(open(sys.argv[1])))
gear_name = {'0': 'coarse', '1': 'accel', '2': 'fine'}
print('edge reading bb gear   locked integral fine prop n')
for r in rows:
    print('%4s %7s %2s %-6s %6s %8s %4s %4s %2s' % (r['edge'], r['reading'], r['bb'], gear_name.get(r['gear'], r['gear']),
          r['fine_locked'], r['integral'], r['fine'], r['prop'], r['n']))
shifts = [int(r['edge']) for r in rows if r['n'] != sys.argv[2]]
fine_edges = [int(r['edge']) for r in rows if r['gear'] == '2']
locked_edges = [int(r['edge']) for r in rows if r['fine_locked'] == '1']
first_fine = fine_edges[0] if fine_edges else -1
first_locked = locked_edges[0] if locked_edges else -1
held = first_locked >= 0 and all(r['fine_locked'] == '1' for r in rows[first_locked:])
print('shift_edges = %s' % ' '.join(str(e) for e in shifts))
print('fine_gear_edge = %d' % first_fine)
print('fine_locked_edge = %d' % first_locked)
print('fine_locked_held = %d' % held)
print('integral_last = %s' % rows[-1]['integral'])
PY
