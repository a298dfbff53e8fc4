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
stage "signoff ring_core_ci" signoff run signoff/ring_core_ci.toml
stage "pending list" imprint-pins pending signoff/pending

echo "== total: $((SECONDS - started)) s wall"
if [ $status -ne 0 ]; then
    echo "CI failed"
fi
exit $status
