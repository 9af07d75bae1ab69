#include "parsers/place.h"

#include <algorithm>
#include <set>

#include "parsers/netlist.h"
#include "parsers/tmpl.h"

namespace agil {

bool isRailNet(const std::string& net) { return net == "GND" || net == "VEE" || net == "VB"; }

const RowLine* Place::row(const std::string& name) const {
  for (auto& r : rows)
    if (r.name == name) return &r;
  return nullptr;
}
const PlaceLine* Place::place(const std::string& dev) const {
  for (auto& p : places)
    if (p.dev == dev) return &p;
  return nullptr;
}

Place parsePlace(const std::string& file) {
  Place pl;
  pl.file = file;
  auto lines = readLines(file);
  std::set<std::string> mirrored, paired, pinned;
  for (size_t i = 0; i < lines.size(); ++i) {
    int ln = static_cast<int>(i) + 1;
    auto t = splitLine(lines[i], '#');
    if (t.empty()) continue;
    auto num = [&](size_t k, const char* what) {
      long v;
      if (k >= t.size()) fail(file, ln, std::string("missing ") + what);
      if (!parseInt(t[k], v)) fail(file, ln, std::string(what) + " " + t[k] + " is not a number");
      return v;
    };
    auto count = [&](size_t n, const char* form) {
      if (t.size() != n) fail(file, ln, std::string("expected '") + form + "'");
    };
    const std::string& kw = t[0];
    if (kw != "cell" && pl.cellLine == 0) fail(file, ln, "the first line must be 'cell <name> columns <n>'");
    if (kw == "cell") {
      count(4, "cell <name> columns <n>");
      if (pl.cellLine) fail(file, ln, "a second cell line");
      if (t[2] != "columns") fail(file, ln, "unknown keyword " + t[2]);
      pl.cell = t[1];
      pl.columns = num(3, "columns");
      if (pl.columns < 1 || pl.columns > 64) fail(file, ln, "columns " + t[3] + " out of range 1..64");
      pl.cellLine = ln;
    } else if (kw == "row") {
      count(4, "row <name> y <nm>");
      if (t[2] != "y") fail(file, ln, "unknown keyword " + t[2]);
      if (pl.row(t[1])) fail(file, ln, "row " + t[1] + " defined twice");
      long y = num(3, "y");
      if (y < 0 || y > 1000000) fail(file, ln, "y " + t[3] + " out of range");
      pl.rows.push_back({t[1], y, ln});
    } else if (kw == "place") {
      if (t.size() < 4) fail(file, ln, "expected 'place <device> <row> <col> [dx n] [dy n] [mirror]'");
      PlaceLine p;
      p.dev = t[1];
      p.row = t[2];
      {
        // a whole column or a half one ("1.5": centred between columns 1 and 2)
        std::string c = t[3];
        bool half = c.size() > 2 && c.compare(c.size() - 2, 2, ".5") == 0;
        if (half) c.erase(c.size() - 2);
        long v;
        if (!parseInt(c, v) || c[0] == '-' || c[0] == '+') fail(file, ln, "col " + t[3] + " is not a number (whole or .5)");
        p.col2 = 2 * v + (half ? 1 : 0);
      }
      p.line = ln;
      if (p.col2 < 0 || p.col2 > 2 * (pl.columns - 1))
        fail(file, ln, "col " + t[3] + " out of range 0.." + std::to_string(pl.columns - 1));
      std::set<std::string> seen;
      for (size_t k = 4; k < t.size(); ++k) {
        if (!seen.insert(t[k]).second) fail(file, ln, t[k] + " given twice");
        if (t[k] == "mirror") {
          p.mirror = true;
        } else if (t[k] == "dx" || t[k] == "dy") {
          long v = num(k + 1, t[k].c_str());
          if (v < -100000 || v > 100000) fail(file, ln, t[k] + " " + t[k + 1] + " out of range");
          (t[k] == "dx" ? p.dx : p.dy) = v;
          ++k;
        } else {
          fail(file, ln, "unknown keyword " + t[k]);
        }
      }
      if (pl.place(p.dev)) fail(file, ln, "device " + p.dev + " placed twice");
      pl.places.push_back(p);
    } else if (kw == "mirror") {
      count(3, "mirror <device> <device>");
      if (t[1] == t[2]) fail(file, ln, "mirror " + t[1] + " with itself");
      for (int k = 1; k <= 2; ++k)
        if (!mirrored.insert(t[k]).second) fail(file, ln, t[k] + " is in two mirror groups");
      pl.mirrors.push_back({t[1], t[2], ln});
    } else if (kw == "pair") {
      count(3, "pair <P net> <N net>");
      if (t[1] == t[2]) fail(file, ln, "unmatched pair: " + t[1] + " with itself");
      for (int k = 1; k <= 2; ++k)
        if (!paired.insert(t[k]).second) fail(file, ln, t[k] + " is in two pairs");
      pl.pairs.push_back({t[1], t[2], ln});
    } else if (kw == "pin") {
      count(5, "pin <net> <layer> <x> <y>");
      PinLine p;
      p.net = t[1];
      if (!parseLayer(t[2], p.layer) || metalIndex(p.layer) < 0)
        fail(file, ln, "pin layer " + t[2] + " is not Metal1, Metal2 or Metal3");
      p.x = num(3, "x");
      p.y = num(4, "y");
      p.line = ln;
      if (!pinned.insert(p.net).second) fail(file, ln, "pin " + p.net + " given twice");
      pl.pins.push_back(p);
    } else {
      fail(file, ln, "unknown keyword " + kw);
    }
  }
  int last = std::max<int>(1, static_cast<int>(lines.size()));
  if (!pl.cellLine) fail(file, last, "no cell line: empty or truncated file");
  if (pl.rows.empty()) fail(file, last, "no row lines");
  if (pl.places.empty()) fail(file, last, "no place lines");
  for (auto& p : pl.places)
    if (!pl.row(p.row)) fail(file, p.line, "row " + p.row + " does not exist");
  return pl;
}

void checkPlace(const Place& pl, const Netlist& n, const Template& t) {
  const std::string& f = pl.file;
  if (pl.cell != n.name) fail(f, pl.cellLine, "cell " + pl.cell + " but the netlist's .subckt is " + n.name);
  long width = pl.columns * t.column_pitch;
  for (auto& r : pl.rows)
    if (r.y < 0 || r.y > t.slice_height)
      fail(f, r.line, "row y " + std::to_string(r.y) + " outside the slice 0.." + std::to_string(t.slice_height));
  for (auto& p : pl.places)
    if (!n.find(p.dev)) fail(f, p.line, "place names device " + p.dev + " that is not in " + n.file);
  for (auto& d : n.devices)
    if (!pl.place(d.name)) fail(n.file, d.line, "device " + d.name + " has no place line in " + f);
  for (auto& m : pl.mirrors) {
    const Device* a = n.find(m.a);
    const Device* b = n.find(m.b);
    if (!a || !b) fail(f, m.line, "mirror names device " + (a ? m.b : m.a) + " that is not in " + n.file);
    if (a->key() != b->key()) fail(f, m.line, "mirror " + m.a + " " + m.b + ": different variants (" + a->key() + " / " + b->key() + ")");
    const PlaceLine* pa = pl.place(m.a);
    const PlaceLine* pb = pl.place(m.b);
    if (pa->row != pb->row || pa->col2 + pb->col2 != 2 * (pl.columns - 1) || pa->dx != -pb->dx || pa->dy != pb->dy ||
        pa->mirror == pb->mirror)
      fail(f, m.line, "mirror " + m.a + " " + m.b + ": not at mirrored columns/rows (same row, col a + col b = " +
                          std::to_string(pl.columns - 1) + ", dx opposite, one of them mirror)");
  }
  for (auto& p : pl.pairs)
    for (auto* net : {&p.p, &p.n})
      if (!n.hasNet(*net)) fail(f, p.line, "unmatched pair " + p.p + " " + p.n + ": net " + *net + " is not in " + n.file);
  for (auto& p : pl.pins) {
    if (isRailNet(p.net)) fail(f, p.line, "pin " + p.net + ": it is a rail of the template, not a pin");
    if (!n.isPort(p.net)) fail(f, p.line, "pin " + p.net + ": no such port of .subckt " + n.name);
    if (p.layer != t.pin_layer) fail(f, p.line, std::string("pin ") + p.net + ": layer must be the template's pin_layer " + layerName(t.pin_layer));
    if (std::find(t.pin_tracks.begin(), t.pin_tracks.end(), p.y) == t.pin_tracks.end())
      fail(f, p.line, "pin " + p.net + ": y " + std::to_string(p.y) + " is not one of the template's pin_tracks");
    if (p.x % t.grid || p.y % t.grid) fail(f, p.line, "pin " + p.net + ": not on the " + std::to_string(t.grid) + " nm grid");
    if (p.x < t.grid || p.x > width - t.grid)
      fail(f, p.line, "pin " + p.net + ": x " + std::to_string(p.x) + " out of range " + std::to_string(t.grid) + ".." +
                          std::to_string(width - t.grid));
  }
  for (auto& port : n.ports)
    if (!isRailNet(port) && std::none_of(pl.pins.begin(), pl.pins.end(), [&](const PinLine& p) { return p.net == port; }))
      fail(n.file, n.subcktLine, "port " + port + " has no pin line in " + f);
}

}  // namespace agil
