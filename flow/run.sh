#!/bin/sh
set -eu

: "${FLOW_HOME:?FLOW_HOME must name the directory of the OpenROAD flow scripts}"
: "${1:?the flow's WORK_HOME must be given}"
work_home=$(mkdir -p "$1" && cd "$1" && pwd)
flow_dir=$(cd "$(dirname "$0")" && pwd)

# the stock make lvs fails as installed, so the flow stops at finish. The
# flow's steps share files, so it runs serially even under a parallel make.
unset MAKEFLAGS MFLAGS
make -j 1 -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work_home" finish
