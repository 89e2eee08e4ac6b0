#!/usr/bin/env bash
set -euo pipefail

# distribution packages
packages="tcl8.6 tcl make patch coreutils"
missing=""
for package in $packages; do
  dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done

# The machine's image carries newer ngspice and xschem builds. The
# distribution's serve where they are missing.
for tool in ngspice xschem; do
  command -v "$tool" >/dev/null || missing="$missing $tool"
done

if [ -n "$missing" ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing
fi

# signoff and the PDK come with the machine and from no registry
for tool in tclsh stdbuf ngspice xschem magic netgen klayout openvaf signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: no sky130A under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }

# xschem batch runs exit without a netlist where HOME has no .xschem folder
mkdir -p "$HOME/.xschem"
