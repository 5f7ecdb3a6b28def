#!/usr/bin/env bash
set -euo pipefail

# DEBIAN PACKAGES
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq tcl make gnuplot-nox >/dev/null

# MACHINE TOOLS
# ngspice with d_cosim, Icarus, OpenROAD with its flow scripts, the IHP PDK and
# signoff come with the machine image.
for tool in ngspice iverilog vvp magic openroad yosys signoff; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
bridge="$(dirname "$(command -v ngspice)")/../lib/ngspice/ivlng.so"
[ -f "$bridge" ] || { echo "missing ngspice's Icarus bridge $bridge" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "missing PDK: ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2/config.mk" ] || { echo "missing OpenROAD-flow-scripts for ihp-sg13g2 under FLOW_HOME" >&2; exit 1; }
