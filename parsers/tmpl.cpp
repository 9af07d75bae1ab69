#include "parsers/tmpl.h"

#include <map>

namespace agil {

Template parseTemplate(const std::string& file) {
  Template t;
  t.file = file;
  auto lines = readLines(file);
  std::map<std::string, int> seen;
  for (size_t i = 0; i < lines.size(); ++i) {
    int ln = static_cast<int>(i) + 1;
    auto tok = splitLine(lines[i], '#');
    if (tok.empty()) continue;
    const std::string& k = tok[0];
    if (seen.count(k)) fail(file, ln, k + " given twice");
    seen[k] = ln;
    if (tok.size() < 2) fail(file, ln, k + ": missing value");
    if (k != "pin_tracks" && tok.size() != 2) fail(file, ln, k + ": one value expected");
    auto num = [&](const std::string& s, long lo, long hi) {
      long v;
      if (!parseInt(s, v)) fail(file, ln, k + ": " + s + " is not a number");
      if (v < lo || v > hi) fail(file, ln, k + ": " + s + " out of range " + std::to_string(lo) + ".." + std::to_string(hi));
      return v;
    };
    auto layer = [&](const std::string& s) {
      Layer l;
      if (!parseLayer(s, l) || metalIndex(l) < 0) fail(file, ln, k + ": " + s + " is not Metal1, Metal2 or Metal3");
      return l;
    };
    const std::string& v = tok[1];
    if (k == "grid") t.grid = num(v, 100, 10000);
    else if (k == "slice_height") t.slice_height = num(v, 1000, 1000000);
    else if (k == "column_pitch") t.column_pitch = num(v, 500, 1000000);
    else if (k == "site") t.site = v;
    else if (k == "rail_layer") t.rail_layer = layer(v);
    else if (k == "rail_width") t.rail_width = num(v, 200, 100000);
    else if (k == "vb_layer") t.vb_layer = layer(v);
    else if (k == "vb_y") t.vb_y = num(v, 0, 1000000);
    else if (k == "vb_width") t.vb_width = num(v, 200, 100000);
    else if (k == "pin_layer") t.pin_layer = layer(v);
    else if (k == "pin_tracks") {
      for (size_t j = 1; j < tok.size(); ++j) t.pin_tracks.push_back(num(tok[j], 0, 1000000));
    } else if (k == "tap_policy") {
      if (v != "one_ptap1_per_cell") fail(file, ln, "tap_policy: unknown policy " + v);
      t.tap_policy = v;
      t.tapLine = ln;
    } else if (k == "wire_width_m1") t.wire_width[0] = num(v, 160, 400);
    else if (k == "wire_width_m2") t.wire_width[1] = num(v, 200, 400);
    else if (k == "wire_width_m3") t.wire_width[2] = num(v, 200, 400);
    else if (k == "em_margin_pct") t.em_margin_pct = num(v, 100, 400);
    else if (k == "centroid_tol") t.centroid_tol = num(v, 0, 10000);
    else if (k == "strap_band") t.strap_band = num(v, 0, 100000);
    else fail(file, ln, "unknown keyword " + k);
  }
  int last = std::max<int>(1, static_cast<int>(lines.size()));
  for (const char* k : {"grid", "slice_height", "column_pitch", "rail_layer", "rail_width", "vb_layer", "vb_y",
                        "vb_width", "pin_layer", "pin_tracks", "tap_policy", "wire_width_m1", "wire_width_m2",
                        "wire_width_m3", "em_margin_pct", "centroid_tol", "strap_band"})
    if (!seen.count(k)) fail(file, last, std::string("missing key ") + k + " (truncated file?)");
  auto onGrid = [&](const char* k, long v) {
    if (v % t.grid) fail(file, seen[k], std::string(k) + " " + std::to_string(v) + " is not a multiple of grid " + std::to_string(t.grid));
  };
  onGrid("slice_height", t.slice_height);
  onGrid("column_pitch", t.column_pitch);
  onGrid("vb_y", t.vb_y);
  for (long y : t.pin_tracks) onGrid("pin_tracks", y);
  if (t.vb_y <= 0 || t.vb_y >= t.slice_height) fail(file, seen["vb_y"], "vb_y outside the slice");
  for (long y : t.pin_tracks)
    if (y <= 0 || y >= t.slice_height) fail(file, seen["pin_tracks"], "pin track " + std::to_string(y) + " outside the slice");
  for (int i = 0; i < 3; ++i)
    if (t.wire_width[i] >= t.grid) fail(file, seen["wire_width_m1"], "wire width not below the grid pitch");
  return t;
}

}  // namespace agil
