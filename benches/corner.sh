#!/bin/bash
# Corner header for hand runs
# Usage: [VDD=v] [RFAC=r] [CFAC=c] benches/corner.sh CORNER [TEMP] [WIRE]
# The header matches signoff's $SIGNOFF_HEADER, with the corner table of the locked limits. VDD,
# RFAC and CFAC, when set, replace the corner's own values and are named in the title line.
set -eu
corner=$1
case "$corner" in
  tt) proc=TT; vdd=0.70;  temp=25;  rfac=1.0; cfac=1.0 ;;
  ss) proc=SS; vdd=0.665; temp=125; rfac=1.2; cfac=1.2 ;;
  ff) proc=FF; vdd=0.735; temp=-40; rfac=0.8; cfac=0.8 ;;
  *) echo "corner.sh: unknown corner $corner" >&2; exit 2 ;;
esac
temp=${2:-$temp}
wire=${3:-1}

# apply the overrides
title="$corner, $temp C, wire $wire"
[ -z "${VDD:-}" ] || { vdd=$VDD; title="$title, vdd $vdd"; }
[ -z "${RFAC:-}" ] || { rfac=$RFAC; title="$title, rfac $rfac"; }
[ -z "${CFAC:-}" ] || { cfac=$CFAC; title="$title, cfac $cfac"; }
for value in "$vdd" "$rfac" "$cfac"; do
  [[ $value =~ ^[0-9]*\.?[0-9]+$ ]] || { echo "corner.sh: not a number: $value" >&2; exit 2; }
done

cat <<H
* $title (benches/corner.sh)
.include $PDK_ROOT/asap7/models/ngspice/7nm_$proc.pm
.option seed=1 pivrel=1e-5 abstol=1e-11
.temp $temp
.param vdd=$vdd
.param rfac=$rfac
.param cfac=$cfac
.param wire=$wire
H
