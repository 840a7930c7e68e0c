#!/usr/bin/env bash
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow")
work=${1:-${SIGNOFF_DIR:?give a work folder or set SIGNOFF_DIR}}
delays=${2:+$(realpath -m "$2")}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
python=$root/build/venv/bin/python
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# the machine is shared, so the flow's tools run on two threads
export NUM_CORES=${NUM_CORES:-2}

# stock flow, from a clean folder so that no report of an earlier run is read
mkdir -p "$work"
WORK_HOME=$(cd "$work" && pwd)/orfs
export WORK_HOME
rm -rf "$WORK_HOME"
mkdir -p "$WORK_HOME"
cd "$WORK_HOME"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" finish >flow.log 2>&1; then
  tail -40 flow.log >&2
  echo "the flow failed, see $WORK_HOME/flow.log" >&2
  exit 1
fi
results=$WORK_HOME/results/ihp-sg13g2/keepalive/base
reports=$WORK_HOME/reports/ihp-sg13g2/keepalive/base
logs=$WORK_HOME/logs/ihp-sg13g2/keepalive/base

# sign-off timing, one corner a session: slow with max RC, fast with min RC, typical at nominal
for corner in slow typical fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib scale=1.12 ;;
    typical) liberty=$lib/sg13g2_stdcell_typ_1p20V_25C.lib scale=1.00 ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib scale=0.88 ;;
  esac
  CORNER=$corner CAP_SCALE=$scale WORK=$WORK_HOME LIBERTY=$liberty ODB=$results/6_final.odb \
    SPEF=$results/6_final.spef SDC=$flow/constraint.sdc \
    openroad -exit -no_init -no_splash "$flow/sta.tcl" >"$WORK_HOME/sta_$corner.rpt" 2>&1 || {
    tail -20 "$WORK_HOME/sta_$corner.rpt" >&2
    exit 1
  }
done

"$python" "$flow/figures.py" ${delays:+--delays "$delays"} "$reports/5_route_drc.rpt" "$logs/5_2_route.json" \
  slow="$WORK_HOME/sta_slow.rpt" typical="$WORK_HOME/sta_typical.rpt" fast="$WORK_HOME/sta_fast.rpt"
