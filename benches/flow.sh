#!/bin/bash
# Routing and timing figures of chop_seq's flow, read from build/flow
set -euo pipefail

root=$PWD
reports=$root/build/flow/reports/sky130hd/chop_seq/base
cd "${SIGNOFF_DIR:?}"

PYTHONPATH=$root python3 -m measure.flow_report "$reports" > flow_report.log
cat flow_report.log
