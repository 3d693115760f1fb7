#!/usr/bin/env bash
# Seacap set-up
set -euo pipefail

# system packages
if ! command -v make >/dev/null; then
    echo "setup: installing make"
    apt-get update -qq
    apt-get install -y -qq make
fi

# Python packages
echo "setup: installing Python packages"
python3 -m pip install --quiet --disable-pip-version-check -r "$(dirname "$0")/../requirements.txt"

# tools that come with the machine
for tool in ngspice yosys signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is missing from PATH" >&2
        exit 1
    fi
done
if [ ! -d "${PDK_ROOT:-}/ihp-sg13g2" ]; then
    echo "setup: PDK_ROOT must point at a folder holding ihp-sg13g2" >&2
    exit 1
fi
echo "setup: done"
