#!/usr/bin/env bash
# BOTAQ model tests
set -uo pipefail
cd "$(dirname "$0")/../.."

simulator=${1:-}
case "$simulator" in
  verilator)
    model=(build/model/botaq_model)
    routines=(build/model/botaq_model_test)
    ;;
  icarus)
    model=(vvp -n build/model/botaq_model.vvp)
    routines=(vvp -n build/model/botaq_model_test.vvp)
    ;;
  *)
    echo "usage: tests/model/run_tests.sh verilator|icarus"
    exit 2
    ;;
esac

ideal=tests/cases/ideal.params
scratch=build/model/tests-$simulator
rm -rf "$scratch"
mkdir -p "$scratch"
failures=0

pass() { echo "model-test $simulator: pass $1"; }

fail() {
  echo "model-test $simulator: FAIL $1"
  failures=$((failures + 1))
}

# Print the value of one `name = value` line of a log, or nothing
figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3; exit }' "$2"; }

# Succeed when value lies within tolerance of expected
within() {
  awk -v value="$1" -v expected="$2" -v tolerance="$3" \
    'BEGIN { exit !(value != "" && value - expected <= tolerance && expected - value <= tolerance) }'
}

# Check one printed figure against an absolute tolerance
check_figure() {
  local test=$1 name=$2 expected=$3 tolerance=$4 log=$5 value
  value=$(figure "$name" "$log")
  if [ -z "$value" ]; then
    fail "$test: no $name in $log"
  elif within "$value" "$expected" "$tolerance"; then
    pass "$test: $name = $value (expected $expected +- $tolerance)"
  else
    fail "$test: $name = $value, expected $expected +- $tolerance"
  fi
}

# Run the model and require a zero exit
run_model() {
  local test=$1 log=$2
  shift 2
  if ! "${model[@]}" "$@" > "$log" 2>&1; then
    fail "$test: the model exited non-zero (log in $log)"
    return 1
  fi
}

# Run the model and require a non-zero exit with the expected error
expect_error() {
  local test=$1 text=$2 log=$scratch/$1.log
  shift 2
  if "${model[@]}" "$@" > "$log" 2>&1; then
    fail "$test: the model exited 0"
  elif grep -qF -- "$text" "$log"; then
    pass "$test: stopped with \"$text\""
  else
    fail "$test: no \"$text\" in $log"
  fi
}

# Write a copy of the ideal file with one line replaced, or deleted when empty
variant() {
  local name=$1 key=$2 line=$3 path=$scratch/$1.params
  if [ -n "$line" ]; then
    awk -v key="$key" -v line="$line" '$1 == key { print line; next } { print }' "$ideal" > "$path"
  else
    awk -v key="$key" '$1 != key' "$ideal" > "$path"
  fi
  echo "$path"
}

# Check the energy and DNL routines
echo "model-test $simulator: energy and DNL routines"
log=$scratch/routines.log
if "${routines[@]}" > "$log" 2>&1; then
  pass "routines: $(figure conventional_energy_cvref2 "$log") C VREF^2 conventional, $(figure reference_dnl_mid_rms_lsb "$log") LSB RMS DNL"
else
  fail "routines (log in $log)"
fi
grep '^botaq_model_test: ' "$log"

# Compare the Vaq scheme's energy with the reference paper's section 2.3
echo "model-test $simulator: Vaq switching energy"
log=$scratch/energy.log
if run_model energy "$log" +params=$ideal +mode=energy; then
  check_figure energy energy_reset_cvref2 58.48 0.58 "$log"
  without=$(figure energy_cvref2 "$log")
  with=$(figure energy_reset_cvref2 "$log")
  reset=$(awk -v with="$with" -v without="$without" 'BEGIN { if (with != "" && without != "") print with - without }')
  if [ -n "$reset" ] && within "$reset" 63.88 0.064; then
    pass "energy: reset share $reset C VREF^2, energy_cvref2 = $without"
  else
    fail "energy: reset share '$reset', expected 63.88 +- 0.064"
  fi
fi

# Convert inputs with a parameter file and compare the codes with a list
check_codes() {
  local test=$1 params=$2 expected=$3 inputs=$4 log=$scratch/$1.log
  run_model "$test" "$log" +params="$params" +mode=convert +inputs="$inputs" || return
  awk '$1 == "code" && $2 == "=" { print $3 }' "$log" | paste -sd ' ' > "$scratch/$test.codes"
  if [ "$(cat "$scratch/$test.codes")" = "$expected" ]; then
    pass "$test: codes $expected"
  else
    fail "$test: codes '$(cat "$scratch/$test.codes")', expected $expected"
  fi
}

# Convert the listed inputs to their exact codes
echo "model-test $simulator: ideal conversions"
vref=$(awk '$1 == "vref" { print $2 }' "$ideal")
expected=$(awk -v vref="$vref" '{ sub(/#.*/, "") } NF == 1 {
             code = int(($1 + vref) / (2 * vref / 1024))
             if (code < 0) code = 0
             if (code > 1023) code = 1023
             print code
           }' tests/cases/model_inputs.txt | paste -sd ' ')
check_codes convert "$ideal" "$expected" tests/cases/model_inputs.txt

# Shift and scale the transfer with the sampler and the comparator offset
# The codes are those of 0.5 x + 3 LSB - 5 LSB on the ideal converter.
printf '%s\n' -0.987 -0.7512 -0.0011719 0.0011719 0.123 0.4567 1.1 > "$scratch/shift-inputs.txt"
params=$(variant shift sampler_a1 "sampler_a1 0.5")
sed -i -e 's/^sampler_a0 .*/sampler_a0 0.00703125/' -e 's/^comp_offset_v .*/comp_offset_v 0.01171875/' \
  "$params"
check_codes shift "$params" "299 349 509 510 536 607 744" "$scratch/shift-inputs.txt"

# Let the held value rise by 0.55 LSB over the conversion
# From the middle of a code only D0 then sees more than half an LSB, so codes
# 100 and 600 step up, and 101 and 603, whose upper edges are decided earlier, stay.
printf '%s\n' -0.96445312 -0.96210938 0.20742188 0.21445312 > "$scratch/droop-inputs.txt"
params=$(variant droop droop_d0_v "droop_d0_v 0.0012890625")
check_codes droop "$params" "101 101 601 603" "$scratch/droop-inputs.txt"

# Make the droop 0.55 LSB in proportion to the held value of codes 1000 and 23
printf '%s\n' 1.14492188 -1.14492188 > "$scratch/droop-gain-inputs.txt"
params=$(variant droop-gain droop_d1 "droop_d1 0.0011258956")
check_codes droop-gain "$params" "1001 22" "$scratch/droop-gain-inputs.txt"

# Let D8 see 0.003 of the 256 LSB step after D9 that it lags
# That pulls the middle of code 767 over the edge to 768, and code 768 stays.
printf '%s\n' 0.59882812 0.60117188 > "$scratch/residual-inputs.txt"
params=$(variant residual settle_residual "settle_residual 0.003")
check_codes residual "$params" "768 768" "$scratch/residual-inputs.txt"

# Measure the DNL of known arrays through the sequencer
echo "model-test $simulator: model DNL"
log=$scratch/dnl-ideal.log
if run_model dnl-ideal "$log" +params=$ideal +mode=dnl +draws=2; then
  check_figure dnl-ideal dnl_mid_rms_lsb 0 1e-4 "$log"
fi

# A quarter unit more on PM6 widens code 511 by 256 x 0.25 / 128.25 LSB and
# narrows code 512 by 1 - 256 x 0.25 / 128.25 LSB
params=$(variant pm6 cap_p_m6 "cap_p_m6 32.25")
log=$scratch/dnl-pm6.log
if run_model dnl-pm6 "$log" +params="$params" +mode=dnl +draws=1; then
  check_figure dnl-pm6 dnl_mid_mean_lsb 0.499025 1e-4 "$log"
  check_figure dnl-pm6 dnl_512_rms_lsb 0.500975 1e-4 "$log"
fi

# Scale every code alike with parasitics, sampler offset and gain
params=$(variant gain cpar_p "cpar_p 12.8")
sed -i -e 's/^cpar_n .*/cpar_n 12.8/' -e 's/^sampler_a0 .*/sampler_a0 0.01/' \
  -e 's/^sampler_a1 .*/sampler_a1 0.9/' "$params"
log=$scratch/dnl-gain.log
if run_model dnl-gain "$log" +params="$params" +mode=dnl +draws=1; then
  check_figure dnl-gain dnl_mid_rms_lsb 0 1e-4 "$log"
  check_figure dnl-gain dnl_512_rms_lsb 0 1e-4 "$log"
fi

# Write the sine's codes
echo "model-test $simulator: sine codes"
log=$scratch/sndr.log
codes=$scratch/sndr.codes
if run_model sndr "$log" +params=$ideal +mode=sndr +codes="$codes"; then
  count=$(awk 'NF' "$codes" | wc -l)
  outside=$(awk 'NF && !($1 ~ /^[0-9]+$/ && $1 <= 1023)' "$codes" | wc -l)
  if [ "$count" -eq 4096 ] && [ "$outside" -eq 0 ]; then
    pass "sndr: 4096 codes from $(sort -n "$codes" | head -1) to $(sort -n "$codes" | tail -1)"
  else
    fail "sndr: $count codes, $outside not a code"
  fi
fi

# Stop on a missing or garbled parameter file
echo "model-test $simulator: bad inputs"
expect_error no-params "no parameter file given" +mode=energy
expect_error missing-file "cannot open the parameter file" +params="$scratch/absent.params" +mode=energy
expect_error missing-name "parameter cpar_n is missing" +params="$(variant missing-name cpar_n '')" +mode=energy
expect_error not-a-number "value of vref is not a number: 1.2V" +params="$(variant not-a-number vref 'vref 1.2V')" +mode=energy
expect_error extra-field "expected a name and a value, found 3 fields" +params="$(variant extra-field vref 'vref 1.2 1.3')" +mode=energy
expect_error fractional-seed "seed must be a whole number" +params="$(variant fractional-seed seed 'seed 1.5')" +mode=energy
params=$scratch/repeated.params
{ cat "$ideal"; echo "comp_offset_v 0.001"; } > "$params"
expect_error repeated "comp_offset_v is set again" +params="$params" +mode=energy
params=$scratch/unknown.params
{ cat "$ideal"; echo "alpha 0.98"; } > "$params"
expect_error unknown "unknown parameter alpha" +params="$params" +mode=energy
printf '0.1\nhalf\n' > "$scratch/garbled-inputs.txt"
expect_error garbled-inputs "garbled-inputs.txt:2: expected one differential input" +params=$ideal +mode=convert +inputs="$scratch/garbled-inputs.txt"
expect_error unknown-mode "unknown mode linearity" +params=$ideal +mode=linearity

echo "model-test $simulator: failures = $failures"
[ "$failures" -eq 0 ]
