#!/bin/sh
# Deliberate test bug for the LVS gate's tests: put on PATH in place of
# netgen, it runs the real netgen ($JOULATCH_REAL_NETGEN) and then cuts
# the output file ($6 of 'netgen -batch lvs C1 C2 SETUP OUT -json') from
# its 'Final result:' line on, as a run cut short would leave it.
"$JOULATCH_REAL_NETGEN" "$@"
rc=$?
sed -i '/Final result/,$d' "$6"
exit $rc
