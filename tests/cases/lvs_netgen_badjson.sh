#!/bin/sh
# Deliberate test bug for the LVS gate's tests: put on PATH in place of
# netgen, it runs the real netgen ($JOULATCH_REAL_NETGEN) and then
# replaces its JSON file with a broken one (an unclosed list).
"$JOULATCH_REAL_NETGEN" "$@"
rc=$?
printf '[\n  {\n   "name": [\n' > "${6%.*}.json"
exit $rc
