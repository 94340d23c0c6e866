#!/usr/bin/env bash
# setup.sh -- installs what CLASH uses from Debian's packages where it is
# missing, and checks the tools and kit files it reads where they lie.
# Called by `make` and `make test` (and so by .ci/run); exits non-zero with
# a clear message on anything missing or of another version.
set -u
fail() { echo "setup: $*" >&2; exit 1; }

need_pkgs=()
command -v tclsh >/dev/null 2>&1 || need_pkgs+=(tcl8.6)
[ -e /usr/include/tcl8.6/tcl.h ] || [ -e /usr/include/tcl/tcl.h ] || need_pkgs+=(tcl-dev)
echo 'package require cmdline; package require tcltest 2.5' | tclsh >/dev/null 2>&1 || need_pkgs+=(tcllib)
command -v sha256sum >/dev/null 2>&1 || need_pkgs+=(coreutils)
command -v make >/dev/null 2>&1 || need_pkgs+=(make)
if [ ${#need_pkgs[@]} -gt 0 ]; then
    [ "$(id -u)" = 0 ] || fail "missing packages ${need_pkgs[*]}: install them as root (apt-get install ${need_pkgs[*]})"
    apt-get update >/dev/null && apt-get install -y "${need_pkgs[@]}" >/dev/null \
        || fail "apt-get install ${need_pkgs[*]} failed"
fi
echo 'package require tcltest 2.5' | tclsh >/dev/null 2>&1 \
    || fail "tcltest 2.5 not found by tclsh"

# Tools, at the versions CLASH was built and tested with.
command -v ngspice >/dev/null 2>&1 || fail "ngspice not found on PATH (ngspice 45 needed)"
ngspice --version 2>/dev/null | grep -q 'ngspice-45' || fail "ngspice is not version 45: $(ngspice --version 2>&1 | grep -m1 ngspice-)"
command -v sta >/dev/null 2>&1 || fail "sta (OpenSTA) not found on PATH"
sv=$(sta -version 2>/dev/null | head -1)
case "$sv" in 3.1*) ;; *) fail "sta is version '$sv', 3.1 needed" ;; esac
command -v yosys >/dev/null 2>&1 || fail "yosys not found on PATH"
yv=$(yosys -V 2>/dev/null)
case "$yv" in "Yosys 0.69"*) ;; *) fail "yosys is '$yv', 0.69 needed" ;; esac

# The kit, read where it lies.
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set (the folder holding asap7/)"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set (the flow folder holding platforms/asap7/)"
for f in asap7/models/osdi/bsimcmg.osdi asap7/models/ngspice/7nm_TT.pm \
         asap7/netlist/asap7sc7p5t_28_R.sp asap7/netlist/asap7sc7p5t_28_R.cdl; do
    [ -r "$PDK_ROOT/$f" ] || fail "kit file missing: \$PDK_ROOT/$f"
done
[ -r "$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib" ] \
    || fail "kit Liberty missing: \$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
exit 0
