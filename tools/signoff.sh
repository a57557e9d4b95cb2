config=$1
log=build/signoff.txt
mkdir -p build
signoff run "$config" 2>&1 | tee "$log"
status=${PIPESTATUS[0]}
# Fail unless the last line is SIGNOFF PASS or SIGNOFF OPEN, and also on a non-zero exit.
verdict=$(tail -n 1 "$log")
case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "signoff did not pass: $verdict" >&2; exit 1 ;;
esac
exit "$status"
