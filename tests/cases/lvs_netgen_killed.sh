#!/bin/sh
# Deliberate test bug for the LVS gate's tests: put on PATH in place of
# netgen, it kills itself (SIGKILL) before writing anything.
kill -9 $$
