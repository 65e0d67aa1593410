#!/usr/bin/env bash
set -euo pipefail

work=${1:?usage: flow/run.sh WORK_DIR [TARGET...]}
shift
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "$work"
work=$(cd "$work" && pwd)

make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" "$@"
