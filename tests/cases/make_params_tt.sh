#!/bin/bash
# Example loop parameters at tt
# Writes params_tt.txt beside this script. The values are a hand-made example with the sizes of the
# first cut (filters from lf_fine and lf_coarse, I1 300 uA, I2 30 uA, Kf 310 MHz/V and Kc 3.1 GHz/V
# at 4 GHz, 172 MHz a band) and an example start-up of the band current, not a measurement of any
# block.
set -euo pipefail
out=$(dirname "$0")/params_tt.txt
echo "make_params_tt: writing $out" >&2
awk 'BEGIN {
  vdd = 0.7; vm = 0.3444
  print "# Loop parameters at tt: a hand-made example for the model'"'"'s tests and the logic bench,"
  print "# not a measurement. Written by tests/cases/make_params_tt.sh; edit that script, not this file."
  print "corner tt"
  print "temp 25"
  print "vdd 0.7"
  print "vm 0.3444"
  print "ndiv 16"
  print "lf_fine rq 400 cq 330e-12 r4 13.4e3 r5 13.4e3 c1 80e-15 r3 15e3 c3 40e-15"
  print "lf_coarse cc 70e-12"
  print "cal_r fine 2300"
  print "cal_r coarse 1100"
  print "pfd overlap_s 54e-12 offset_s 2e-12"
  print "div delay_s 45e-12 first_rise_edges 16"
  print "pump_startup_s 0.2e-6"

  # oscillator start-up, an example too: the band current within 1 % by 0.6 us, ahead of the first
  # count window of the search, and a ring exponent between the linear and square-root laws
  print "ring_exponent 0.7"
  for (k = 0; k <= 75; k++) {
    t = k * 20e-9
    printf "band_start %.3g %.6f\n", t, 1 - 0.5 * exp(-t / 0.15e-6)
  }

  # pumps: flat in mid-rail, falling to zero at the rail they push toward; coarse down 3 % low
  for (k = 0; k <= 28; k++) {
    v = k * 0.025
    up = 300e-6 * (1 - exp(-(vdd - v) / 0.06)) * (1 + 0.04 * (vm - v)); if (up < 0) up = 0
    dn = 300e-6 * (1 - exp(-v / 0.06)) * (1 + 0.04 * (v - vm))
    printf "iv fine %.3f %.5e %.5e\n", v, up, dn
  }
  for (k = 0; k <= 28; k++) {
    v = k * 0.025
    up = 30e-6 * (1 - exp(-(vdd - v) / 0.06)) * (1 + 0.04 * (vm - v)); if (up < 0) up = 0
    dn = 0.97 * 30e-6 * (1 - exp(-v / 0.06)) * (1 + 0.04 * (v - vm))
    printf "iv coarse %.3f %.5e %.5e\n", v, up, dn
  }

  # oscillator: linear in band, each control through a soft tanh knee toward the rails
  for (b = 0; b <= 31; b++)
    for (i = 0; i <= 14; i++)
      for (j = 0; j <= 14; j++) {
        vc = i * 0.05; vf = j * 0.05
        gc = 0.3 * tanh((vc - vm) / 0.3); gf = 0.3 * tanh((vf - vm) / 0.3)
        f = (2.45e9 + 172e6 * b) * (1 + 0.775 * gc + 0.0775 * gf)
        printf "osc %d %.2f %.2f %.6e\n", b, vc, vf, f
      }
}
function tanh(x) { return (exp(2 * x) - 1) / (exp(2 * x) + 1) }' > "$out"
echo "make_params_tt: $(wc -l < "$out") lines" >&2
