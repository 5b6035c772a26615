#!/usr/bin/env bash
set -uo pipefail

fail() {
    echo "tools: $*" >&2
    exit 1
}

# DEBIAN PACKAGES
packages=()
command -v tclsh >/dev/null 2>&1 || packages+=(tcl)
command -v make >/dev/null 2>&1 || packages+=(make)
command -v awk >/dev/null 2>&1 || packages+=(gawk)
command -v patch >/dev/null 2>&1 || packages+=(patch)
if ((${#packages[@]})); then
    echo "installing ${packages[*]}"
    sudo=""
    [ "$(id -u)" = 0 ] || sudo=sudo
    $sudo apt-get update -q \
        && $sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends "${packages[@]}" \
        || fail "apt-get could not install ${packages[*]}"
fi
echo 'package require tcltest 2' | tclsh >/dev/null 2>&1 || fail "tclsh has no tcltest 2"

# TOOLS OF THE MACHINE
# These come with the machine's EDA set-up; Debian's packages are older and
# would not match what signoff was tested with, so a missing one stops CI.
for tool in magic netgen ngspice klayout openroad sta yosys iverilog signoff; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on PATH"
done
[ -f "${PDK_ROOT:-}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" ] \
    || fail "no ihp-sg13g2 kit under PDK_ROOT=${PDK_ROOT:-(unset)}"
echo "tools: all found"
