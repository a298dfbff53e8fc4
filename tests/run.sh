#!/usr/bin/env bash
# unit tests, the CI sample, signoff on what it wrote, and the pending list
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

stage "unit tests" python -m pytest -q -p no:cacheprovider
stage "CI sample" imprint-pins run configs/ci.toml
stage "pool sizes" sh -c 'imprint-pins run configs/pool1.toml > build/pool1.log 2>&1; code=$?; tail -n 3 build/pool1.log; [ $code -eq 0 ] && imprint-pins agree build/ci/results.csv build/pool1/results.csv --within 0.5 --cell sky130_fd_io__top_gpiov2'
stage "signoff ring_core_ci" signoff run signoff/ring_core_ci.toml
stage "pending list" imprint-pins pending signoff/pending

echo "== total: $((SECONDS - started)) s wall"
if [ $status -ne 0 ]; then
    echo "CI failed"
fi
exit $status
