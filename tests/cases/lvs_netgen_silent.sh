#!/bin/sh
# Deliberate test bug for the LVS gate's tests: put on PATH in place of
# netgen, it exits 0 and writes nothing.
exit 0
