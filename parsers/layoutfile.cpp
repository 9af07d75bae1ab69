#include "parsers/layoutfile.h"

namespace agil {

LayoutFile parseLayoutFile(const std::string& file) {
  LayoutFile lf;
  lf.file = file;
  auto lines = readLines(file);
  bool cell = false;
  for (size_t i = 0; i < lines.size(); ++i) {
    int ln = static_cast<int>(i) + 1;
    auto t = splitLine(lines[i], '#');
    if (t.empty()) continue;
    auto num = [&](size_t k) {
      long v;
      if (k >= t.size() || !parseInt(t[k], v)) fail(file, ln, t[0] + ": expected a number at field " + std::to_string(k + 1));
      if (v < -10000000 || v > 10000000) fail(file, ln, t[0] + ": " + t[k] + " out of range");
      return static_cast<int>(v);
    };
    auto layer = [&](size_t k) {
      Layer l;
      if (k >= t.size() || !parseLayer(t[k], l)) fail(file, ln, t[0] + ": unknown layer");
      return l;
    };
    const std::string& kw = t[0];
    if (kw != "cell" && !cell) fail(file, ln, "the first line must be 'cell <name> <width> <height>'");
    if (kw == "cell") {
      if (cell) fail(file, ln, "a second cell line");
      if (t.size() != 4) fail(file, ln, "expected 'cell <name> <width> <height>'");
      lf.cell = t[1];
      lf.width = num(2);
      lf.height = num(3);
      cell = true;
    } else if (kw == "inst") {
      if (t.size() < 6) fail(file, ln, "expected 'inst <dev> <pcell> <x> <y> <R0|MY> ...'");
      num(3);
      num(4);
      if (t[5] != "R0" && t[5] != "MY") fail(file, ln, "inst: orientation must be R0 or MY");
    } else if (kw == "shape" || kw == "pin") {
      if (t.size() != 7) fail(file, ln, "expected '" + kw + " <layer> x0 y0 x1 y1 <net>'");
      layer(1);
      for (int k = 2; k < 6; ++k) num(k);
    } else if (kw == "route") {
      if (t.size() != 7) fail(file, ln, "expected 'route <net> <layer> x0 y0 x1 y1'");
      RouteLine r{t[1], layer(2), num(3), num(4), num(5), num(6), ln};
      if (r.x0 != r.x1 && r.y0 != r.y1) fail(file, ln, "route segment is not axis-parallel");
      lf.routes.push_back(r);
    } else {
      fail(file, ln, "unknown keyword " + kw);
    }
  }
  if (!cell) fail(file, std::max<int>(1, static_cast<int>(lines.size())), "no cell line: empty or truncated file");
  return lf;
}

}  // namespace agil
