#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")

# Yosys' abc writes its scratch files under TMPDIR.
export TMPDIR=/tmp

flow=(make --no-print-directory -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/tune_search/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

mkdir -p "$work"
cd "$work"

# Arguments go to make on the last run (gui_final, print-CORE_AREA).
if [ $# -gt 0 ]; then
  exec "${flow[@]}" "$@"
fi

# A full run starts from an empty folder, because the stages do not depend
# on config.mk.
rm -rf logs objects reports results
exec "${flow[@]}" finish
