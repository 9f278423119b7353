#!/usr/bin/env bash
# installs the debian and python packages the project uses and checks the machine's tools
set -euo pipefail

packages=(tcl make)
tools=(magic klayout xschem ngspice netgen signoff)

missing_packages=()
for package in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2> /dev/null | grep -q "install ok installed" \
        || missing_packages+=("$package")
done
if [ ${#missing_packages[@]} -gt 0 ]; then
    if [ "$(id -u)" -ne 0 ]; then
        echo "deps: install ${missing_packages[*]} (needs root)" >&2
        exit 1
    fi
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends "${missing_packages[@]}"
fi

missing_tools=()
for tool in "${tools[@]}"; do
    command -v "$tool" > /dev/null || missing_tools+=("$tool")
done
if [ ${#missing_tools[@]} -gt 0 ]; then
    echo "deps: the machine lacks ${missing_tools[*]}; they are not Debian packages here" >&2
    exit 1
fi

rc="${PDK_ROOT:?deps: PDK_ROOT is not set}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
[ -f "$rc" ] || { echo "deps: no kit at $rc" >&2; exit 1; }
echo 'package require tcltest 2' | tclsh > /dev/null 2>&1 \
    || { echo "deps: tclsh has no tcltest" >&2; exit 1; }

python=${PYTHON_EXE:-/opt/eda/bin/python3}
"$python" -c 'import klayout.db' > /dev/null 2>&1 \
    || { echo "deps: $python has no klayout module" >&2; exit 1; }
"$python" -c 'import pytest' > /dev/null 2>&1 || "$python" -m pip install -q pytest
"$python" -c 'import numpy' > /dev/null 2>&1 || "$python" -m pip install -q numpy
echo "deps: ok"
