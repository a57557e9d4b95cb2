name=$1
shift
start=$(date +%s)
"$@"
status=$?
end=$(date +%s)
awk -v name="$name" -v seconds=$((end - start)) -v status=$status \
    'BEGIN { printf "stage %s: %.1f min, exit %d\n", name, seconds / 60, status }' >> "${STAGE_LOG:-/dev/stderr}"
exit $status
