#!/bin/sh
set -eu

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow's directory}"
: "${1:?the flow's WORK_HOME must be given}"
work_home=$(mkdir -p "$1" && cd "$1" && pwd)
flow_dir=$(cd "$(dirname "$0")" && pwd)

# the stock make lvs fails as installed, so the flow stops at finish
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work_home" finish
