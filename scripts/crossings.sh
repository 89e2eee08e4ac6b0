#!/bin/bash
# Runs the block benches and the macro's start-up at every crossing and the
# macro benches at the two worst, each run in its own folder, JOBS at a time, then writes the table.
set -u
config=benches/design.toml
out=${OUT:-build/crossings}
jobs=${JOBS:-8}
# start-up is the macro's, run everywhere, since the array's gate line sets it
blocks="bias_gen_op bias_loop halfscale_op trim_offset_dc trim_gain_dc dac_unit_dc array_bias_op bit_driver_tran buffer_op buffer_ac startup"
crossings="ss_m10C_1v55 ff_70C_1v60 ss_70C_1v60 ff_m10C_1v98 ss_m10C_1v60_rclow ff_70C_1v98_rchigh sf_m10C_1v60 sf_70C_1v60 fs_m10C_1v60 fs_70C_1v60"
macro="tester settling loop"
worst=${WORST:-"ss_m10C_1v55 ff_70C_1v60"}

mkdir -p "$out"
{
  for corner in $crossings; do
    for bench in $blocks; do echo "$bench $corner"; done
  done
  for corner in $worst; do
    for bench in $macro; do echo "$bench $corner"; done
  done
} > "$out/runs.txt"

# one run: its figures go to CORNER/BENCH.log
run() {
  mkdir -p "$2/$1"
  signoff sim "$3" "$4" --corner "$1" --samples 0 --out "$2/$1/$4" > "$2/$1/$4.log" 2>&1
}
export -f run
while read -r bench corner; do
  echo "$corner $out $config $bench"
done < "$out/runs.txt" | xargs -P "$jobs" -L 1 bash -c 'run "$@"' _

python3 scripts/crossings.py "$out" > "$out/table.md"
status=$?
cat "$out/table.md"
exit $status
