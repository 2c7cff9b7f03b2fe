#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

# The stock flow does not track its configuration, so every run starts empty
rm -rf "$work"

# One core keeps the run deterministic and inside the CI's share of the machine
make -C "$FLOW_HOME" \
	DESIGN_CONFIG="$root/flow/config.mk" \
	WORK_HOME="$work" \
	NUM_CORES=1 \
	"$@" finish
