#!/usr/bin/env bash
# ----------------------------------------------------------------------
# tools/install.sh  install and check the ciopadslice tool set
# ----------------------------------------------------------------------
set -euo pipefail

# The environment can carry PDK=sky130A, so the kit name is fixed here.
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
KIT=$PDK_ROOT/ihp-sg13g2
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
PYTHON_312=/root/.pyenv/versions/3.12.1/bin/python
KPEX_VENV=${KPEX_VENV:-${HOME:?HOME is not set}/.local/share/ciopadslice/kpex}
KPEX_VERSION=0.6.12

DEBIAN_PACKAGES=(make tcl tcllib)
EDA_TOOLS=(magic netgen xschem ngspice klayout openroad signoff)
KIT_FILES=(
    libs.tech/magic/ihp-sg13g2.magicrc
    libs.tech/xschem/xschemrc
    libs.tech/klayout/tech/lvs/run_lvs.py
)

fail() {
    echo "install: $*" >&2
    exit 1
}

note() {
    echo "install: $*"
}

# ----------------------------------------------------------------------
# Debian packages
# ----------------------------------------------------------------------

missing_packages=()
for package in "${DEBIAN_PACKAGES[@]}"; do
    status=$(dpkg-query -W -f='${Status}' "$package" 2>/dev/null || true)
    [[ $status == "install ok installed" ]] || missing_packages+=("$package")
done

if (( ${#missing_packages[@]} > 0 )); then
    note "apt-get install ${missing_packages[*]}"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q "${missing_packages[@]}"
fi

echo 'package require struct; package require cmdline' | tclsh \
    || fail "tclsh cannot load tcllib (struct, cmdline)"

# ----------------------------------------------------------------------
# Image tools
# ----------------------------------------------------------------------

for tool in "${EDA_TOOLS[@]}"; do
    [[ -x /usr/local/bin/$tool ]] \
        || fail "missing tool: $tool (expected in /usr/local/bin)"
done

[[ -x $PYTHON_EXE ]] || fail "missing tool: PYTHON_EXE ($PYTHON_EXE)"
"$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null \
    || fail "missing module: klayout under PYTHON_EXE ($PYTHON_EXE)"

[[ -d $KIT ]] || fail "missing kit: ihp-sg13g2 (expected in $PDK_ROOT)"
for file in "${KIT_FILES[@]}"; do
    [[ -f $KIT/$file ]] || fail "missing kit file: $KIT/$file"
done

# ----------------------------------------------------------------------
# klayout-pex venv
# ----------------------------------------------------------------------

kpex_answers() {
    [[ -x $KPEX_VENV/bin/kpex ]] || return 1
    [[ $("$KPEX_VENV/bin/kpex" --version 2>/dev/null) == "kpex $KPEX_VERSION" ]]
}

if kpex_answers; then
    note "klayout-pex $KPEX_VERSION present in $KPEX_VENV"
else
    [[ -x $PYTHON_312 ]] || fail "missing tool: Python 3.12 ($PYTHON_312)"

    # Only a folder that already holds a venv is cleared, to avoid wiping
    # whatever else KPEX_VENV may point at.
    if [[ -d $KPEX_VENV && -n $(ls -A "$KPEX_VENV") && ! -f $KPEX_VENV/pyvenv.cfg ]]; then
        fail "KPEX_VENV ($KPEX_VENV) is not empty and holds no venv"
    fi

    note "installing klayout-pex $KPEX_VERSION in $KPEX_VENV"
    start=$SECONDS
    mkdir -p "$(dirname "$KPEX_VENV")"
    "$PYTHON_312" -m venv --clear "$KPEX_VENV"
    "$KPEX_VENV/bin/python" -m pip install -q --disable-pip-version-check \
        "klayout-pex==$KPEX_VERSION"
    kpex_answers || fail "kpex in $KPEX_VENV does not answer --version"
    note "klayout-pex $KPEX_VERSION installed in $(( SECONDS - start )) s"
fi

# ----------------------------------------------------------------------
# xschem batch set-up
# ----------------------------------------------------------------------

# Parallel xschem runs under a HOME without .xschem can exit 1 with no
# netlist, so the folder is made before any of them start.
mkdir -p "$HOME/.xschem"

note "done"
