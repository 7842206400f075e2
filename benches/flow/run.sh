#!/bin/bash
# flow bench: the stock flow on cal_fsm, its route and antenna counts and the derated slacks
set -euo pipefail
run=${SIGNOFF_DIR:?run folder not set}

python=python3
if [ -z "${VIRTUAL_ENV:-}" ] && [ -x "$PWD/.venv/bin/python3" ]; then
    python=$PWD/.venv/bin/python3
fi

bash flow/run.sh "$run/orfs"
orfs=$run/orfs
"$python" -m arbmeas.flow \
    --route-log "$orfs/logs/sky130hd/cal_fsm/base/5_2_route.log" \
    --drc-report "$orfs/reports/sky130hd/cal_fsm/base/5_route_drc.rpt" \
    --corner slow="$orfs/sta_slow.log" --corner fast="$orfs/sta_fast.log"
