#!/usr/bin/env bash
# logic power at typical
set -euo pipefail

if [[ $# -lt 1 ]]; then
    echo "usage: $0 WORKDIR [ACTIVITY]" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
workdir=$(mkdir -p "$1" && cd "$1" && pwd)
activity=${2:-0.1}
liberty=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
period_ns=12.8
export TMPDIR=/tmp

for tool in yosys sta python3; do
    command -v "$tool" > /dev/null || { echo "logic_power: $tool is not on the PATH" >&2; exit 1; }
done
[[ -f $liberty ]] || { echo "logic_power: no Liberty file $liberty" >&2; exit 1; }
sources=("$root"/rtl/*.sv)
[[ -f ${sources[0]} ]] || { echo "logic_power: no RTL in $root/rtl" >&2; exit 1; }

cd "$workdir"
rm -f netlist.v stat.json yosys.log sta.log

# Synthesise to the kit cells
echo "logic_power: synthesising txclock_logic in $workdir"
cat > synth.ys <<YOSYS
read_liberty -lib $liberty
read_slang ${sources[*]} --top txclock_logic
synth -top txclock_logic -flatten -extra-map +/choices/kogge-stone.v
dfflibmap -liberty $liberty
abc -liberty $liberty -D $(python3 -c "print(round($period_ns * 1000))")
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -q -o stat.json stat -json -liberty $liberty
write_verilog -noattr netlist.v
YOSYS
if ! yosys -q -l yosys.log synth.ys > /dev/null; then
    echo "logic_power: yosys failed, see $workdir/yosys.log" >&2
    exit 1
fi

cells=$(python3 - <<'PY'
import json, sys
stat = json.load(open("stat.json"))
count = stat["modules"]["\\txclock_logic"]["num_cells"]
if not isinstance(count, int) or count <= 0:
    sys.exit("no cells in stat.json")
print(count)
PY
)

# Every net toggles with the stated activity per clock cycle.
# Propagating from the inputs alone sums densities through the adders
# and multipliers to several transitions a cycle, so it is not used.
echo "logic_power: report_power at $period_ns ns, activity $activity on every net"
cat > power.tcl <<STA
read_liberty $liberty
read_verilog netlist.v
link_design txclock_logic
create_clock -name clk78 -period $period_ns [get_ports clk]
set_input_delay 0 -clock clk78 [delete_from_list [all_inputs] [get_ports clk]]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
set_power_activity -global -activity $activity -duty 0.5
set_power_activity -input -activity $activity -duty 0.5
report_power
report_worst_slack -max -digits 3
exit
STA
if ! sta -no_init -exit power.tcl > sta.log 2>&1; then
    echo "logic_power: sta failed, see $workdir/sta.log" >&2
    exit 1
fi

power_w=$(awk '$1 == "Total" && NF >= 5 && $5 ~ /^[0-9.]+e[-+][0-9]+$/ {print $5}' sta.log)
slack_ns=$(awk '$1 == "worst" && $2 == "slack" && $NF ~ /^-?[0-9.]+$/ {print $NF}' sta.log)
if [[ -z $power_w || -z $slack_ns ]]; then
    echo "logic_power: no power or slack in $workdir/sta.log" >&2
    exit 1
fi

python3 -c "print(f'logic_power_mw = {$power_w * 1e3:.4f}')"
echo "logic_cells = $cells"
echo "logic_slack_typ_ns = $slack_ns"
