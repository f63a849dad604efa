#!/usr/bin/env bash
# Builds the routed kr408 block in build/block: OpenROAD's flow, the GDS merged by KLayout, OpenSTA at
# both corners on the extracted parasitics, and the block's report with the flow's time.
#   scripts/block.sh LEF_FOLDER LIB_FOLDER GDS_FOLDER
set -euo pipefail
lef=$1 lib=$2 gds=$3
out=build/block
python=${PYTHON_EXE:-python3}
corners="tt_025C_1v80 ss_100C_1v60"

for tool in openroad sta iverilog vvp; do
  command -v $tool >/dev/null || { echo "block: $tool is not on PATH" >&2; exit 1; }
done
for corner in $corners; do
  [ -f "$lib/kr408__$corner.lib" ] || { echo "block: no Liberty $lib/kr408__$corner.lib" >&2; exit 1; }
done

rm -rf $out
mkdir -p $out
start=$(date +%s.%N)
BLOCK_OUT=$out BLOCK_LEF=$lef BLOCK_LIB=$lib/kr408__tt_025C_1v80.lib \
  openroad -no_init -exit block/flow.tcl > $out/flow.log 2>&1 ||
  { tail -20 $out/flow.log >&2; echo "block: the OpenROAD flow failed, log in $out/flow.log" >&2; exit 1; }
$python block/merge_gds.py --def $out/kr408_block.def \
  --tlef "$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef" \
  --lef views/kr408/lef/kr408_site.lef $lef/kr408__*.lef --gds $gds/kr408__*.gds -o $out/kr408_block.gds
for corner in $corners; do
  BLOCK_OUT=$out BLOCK_LIB=$lib/kr408__$corner.lib BLOCK_CORNER=$corner \
    sta -no_init -exit block/sta.tcl > $out/sta_$corner.log 2>&1 ||
    { tail -20 $out/sta_$corner.log >&2; echo "block: OpenSTA failed at $corner" >&2; exit 1; }
done

# TIME
# The children's user and system time, as the shell's `times` gives them (second line, "XmY.YYYs").
times > $out/times.txt
read -r user system < <(tail -1 $out/times.txt)
seconds() { awk -v t="$1" 'BEGIN { split(t, p, "m"); sub("s", "", p[2]); printf "%.1f", p[1] * 60 + p[2] }'; }
wall=$(awk -v a="$start" -v b="$(date +%s.%N)" 'BEGIN { printf "%.1f", b - a }')
cpu=$(awk -v u="$(seconds "$user")" -v s="$(seconds "$system")" 'BEGIN { printf "%.1f", u + s }')
printf '== time\nflow %s s wall, %s s CPU\n' "$wall" "$cpu" >> $out/report.txt
echo "block: the OpenROAD flow, the GDS and OpenSTA took $wall s wall, $cpu s CPU"
