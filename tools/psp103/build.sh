#!/usr/bin/env bash
set -euo pipefail

kit="$PDK_ROOT/ihp-sg13g2"
out="${1:-build/psp103_capped}"
patch_file="$(dirname "$0")/gate_channel_cap.patch"

rm -rf "$out"
mkdir -p "$out"
out="$(cd "$out" && pwd)"

# patched copy of the kit's sources
cp -r "$kit/libs.tech/verilog-a/psp103" "$out/source"
patch -d "$out/source" -p1 --quiet < "$patch_file"

# openvaf tunes for the host cpu by default, which is never wanted here
for model in psp103 psp103_nqs; do
  "${OPENVAF:-openvaf}" -D__NGSPICE__ --target_cpu generic -o "$out/$model.osdi" "$out/source/$model.va"
done

# kit tree of links with the capped binaries in place of the kit's
# ngspice binds a model card to the first loaded module of its name, and every run
# loads the kit's osdi folder first, so a capped binary loaded after it never runs
mirror="$out/pdk/ihp-sg13g2"
link_except() {
  local from="$1" to="$2" skipped="$3" entry
  mkdir -p "$to"
  for entry in "$from"/*; do
    [ "$(basename "$entry")" = "$skipped" ] || ln -s "$entry" "$to/"
  done
}
link_except "$kit" "$mirror" libs.tech
link_except "$kit/libs.tech" "$mirror/libs.tech" ngspice
link_except "$kit/libs.tech/ngspice" "$mirror/libs.tech/ngspice" osdi
link_except "$kit/libs.tech/ngspice/osdi" "$mirror/libs.tech/ngspice/osdi" ""
for model in psp103 psp103_nqs; do
  ln -sf "$out/$model.osdi" "$mirror/libs.tech/ngspice/osdi/$model.osdi"
done
