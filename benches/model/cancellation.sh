#!/bin/bash
# cancellation bench: each receive-mode path from ant to tx on its own, and the whole ring
set -euo pipefail
source benches/model/common.sh

# Path 1 keeps S1 alone, and path 2 keeps S2 to S4 with the tanks and the core.
sed -E '/^Xs[234] /d' ip/tx_ring.spice > "$run/tx_ring_path1.spice"
sed -E '/^Xs1 /d' ip/tx_ring.spice > "$run/tx_ring_path2.spice"
if [ "$(grep -c -E '^Xs[1234] ' ip/tx_ring.spice)" != 4 ] \
    || [ "$(grep -c -E '^Xs[1234] ' "$run/tx_ring_path1.spice")" != 1 ] \
    || [ "$(grep -c -E '^Xs[1234] ' "$run/tx_ring_path2.spice")" != 3 ]; then
    echo "could not open the paths of ip/tx_ring.spice" >&2
    exit 1
fi

rm -f "$run"/cancel_*_code*.txt "$run/cancellation.json"
ring_deck cancel_whole arbringswitch "$core_top" "" "sp lin 1 2.45G 2.45G"
ring_deck cancel_path1 arbringswitch "$core_top" "" "sp lin 1 2.45G 2.45G" "$run/tx_ring_path1.spice"
ring_deck cancel_path2 arbringswitch "$core_top" "" "sp lin 1 2.45G 2.45G" "$run/tx_ring_path2.spice"
simulate cancel_whole
simulate cancel_path1
simulate cancel_path2
"$python" -m arbmeas.cancellation measure "$run"
