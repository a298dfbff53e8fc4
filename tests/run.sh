#!/usr/bin/env bash
# unit tests, the CI sample, the gpiov2 figures against their report, pool sizes, signoff on what the sample
# wrote, and the pending list
set -uo pipefail
cd "$(dirname "$0")/.."
status=0
started=$SECONDS

stage() {
    local name=$1
    shift
    local begin=$SECONDS
    echo "== $name"
    "$@"
    local code=$?
    echo "== $name: exit $code, $((SECONDS - begin)) s wall"
    [ $code -eq 0 ] || status=1
    return 0
}

# the unit tests run in as many processes as the cores this process may use, as the run's pool does
cores=$(python -c 'import os; print(len(os.sched_getaffinity(0)))')
stage "unit tests" python -m pytest -q -p no:cacheprovider -n "$cores"
stage "CI sample" imprint-pins run configs/ci.toml
stage "gpiov2 against its report" imprint-pins recheck reports/sky130_fd_io__top_gpiov2__tt.md build/ci/results.csv \
    --cell sky130_fd_io__top_gpiov2 --within 0.5
stage "pool sizes" sh -c 'imprint-pins run configs/pool1.toml > build/pool1.log 2>&1; code=$?; tail -n 3 build/pool1.log; [ $code -eq 0 ] && imprint-pins agree build/ci/results.csv build/pool1/results.csv --within 0.5 --cell sky130_fd_sc_hd__buf_8 --cell sky130_fd_sc_hd__ebufn_2 --cell sky130_fd_sc_hd__mux2i_1'
stage "signoff ring_core_ci" signoff run signoff/ring_core_ci.toml
stage "signoff pads_ci" signoff run signoff/pads_ci.toml
stage "signoff pads_ci_alias" signoff run signoff/pads_ci_alias.toml
stage "pending list" imprint-pins pending signoff/pending

echo "== total: $((SECONDS - started)) s wall"
if [ $status -ne 0 ]; then
    echo "CI failed"
fi
exit $status
