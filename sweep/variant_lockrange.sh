#!/usr/bin/env bash
# ==============================================================================
# variant_lockrange.sh  --  lock range of a patched copy at tt
# ==============================================================================
set -euo pipefail
name="$1"
root="$(cd "$(dirname "$0")/.." && pwd)"
copy="$root/build/variant/$name"

# fresh copy of the tracked tree
rm -rf "$copy"
mkdir -p "$copy"
git -C "$root" ls-files -z | (cd "$root" && xargs -0 cp --parents -t "$copy")
patch -d "$copy" -p1 < "$root/runs/variants/$name.patch"

# one bench, one corner
cd "$copy"
signoff sim signoff/ilfd.toml lockrange --corner tt
