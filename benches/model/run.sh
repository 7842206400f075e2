#!/bin/bash
# model bench: sw_unit values from the core at this corner, then receive-mode isolation of both views
set -euo pipefail
source benches/model/common.sh

rm -f "$run"/core_*.txt "$run"/ring_*_code*.txt "$run/model_params.spice"
core_deck
simulate core
"$python" -m arbmeas.model characterize "$run" --vdd "$vdd"

ring_deck ring_core arbringswitch "$core_top" "" "sp lin 1 2.45G 2.45G"
ring_deck ring_model arbringswitch_model "$model_top" "pre_osdi $osdi" "sp lin 1 2.45G 2.45G"
simulate ring_core
simulate ring_model
"$python" -m arbmeas.model compare "$run"
