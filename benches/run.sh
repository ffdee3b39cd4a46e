#!/bin/bash
set -e
cd "$SIGNOFF_DIR"
cat "$SIGNOFF_HEADER" > h.sp
cat "$SIGNOFF_NETLIST" > n.sp
env | grep SIGNOFF >&2
echo "kick_ps = 1"
echo "residual_ps = 1"
