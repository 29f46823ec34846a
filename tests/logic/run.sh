#!/bin/sh
# Logic bench: the reset test, then the conversion test around the model
set -e
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

iverilog -g2012 -o "$out/reset_test.vvp" rtl/conversion_control.sv tests/logic/reset_test.sv
vvp -n "$out/reset_test.vvp"

iverilog -g2012 -o "$out/conversion_test.vvp" rtl/conversion_control.sv model/channel_model.sv \
    tests/logic/conversion_test.sv
status=0
vvp -n "$out/conversion_test.vvp" > "$out/conversion_test.log" 2>&1 || status=$?
cat "$out/conversion_test.log"
if [ "$status" -ne 0 ]; then
    echo "conversion test: vvp exited with $status"
    exit 1
fi

# vvp also exits 0 when the run stops short of its summary
grep -q '^conversion test: ' "$out/conversion_test.log" || { echo "conversion test: no summary"; exit 1; }
