#include "parsers/place.h"

#include <algorithm>
#include <map>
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
    // a whole column or a half one ("1.5": centred between columns 1 and 2), in half columns
    auto col2Of = [&](const std::string& text) {
      std::string c = text;
      bool half = c.size() > 2 && c.compare(c.size() - 2, 2, ".5") == 0;
      if (half) c.erase(c.size() - 2);
      long v;
      if (!parseInt(c, v) || c[0] == '-' || c[0] == '+') fail(file, ln, "col " + text + " is not a number (whole or .5)");
      long c2 = 2 * v + (half ? 1 : 0);
      if (c2 < 0 || c2 > 2 * (pl.columns - 1))
        fail(file, ln, "col " + text + " out of range 0.." + std::to_string(pl.columns - 1));
      return c2;
    };
    auto list = [&](const std::string& text, const char* what) {
      std::vector<std::string> out;
      size_t a = 0;
      for (size_t b; (b = text.find(',', a)) != std::string::npos; a = b + 1) out.push_back(text.substr(a, b - a));
      out.push_back(text.substr(a));
      for (auto& x : out)
        if (x.empty()) fail(file, ln, std::string("an empty entry in the ") + what + " list " + text);
      return out;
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
      p.col2 = col2Of(t[3]);
      p.line = ln;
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
    } else if (kw == "group") {
      const char* form = "group <name> <pattern> rows <row>,.. cols <col>,.. <letter>=<device>,.. (two letters or more)";
      if (t.size() < 8 || t[3] != "rows" || t[5] != "cols") fail(file, ln, std::string("expected '") + form + "'");
      GroupLine g{t[1], t[2], {}, ln};
      for (auto& o : pl.groups)
        if (o.name == g.name) fail(file, ln, "group " + g.name + " defined twice");
      for (size_t i = 0; i < g.pattern.size(); ++i)
        if (g.pattern[i] != '/' && (g.pattern[i] < 'A' || g.pattern[i] > 'Z'))
          fail(file, ln, "pattern " + g.pattern + ": letters A-Z, rows split by '/'");
      std::vector<std::string> prow;
      {
        size_t a = 0;
        for (size_t b; (b = g.pattern.find('/', a)) != std::string::npos; a = b + 1) prow.push_back(g.pattern.substr(a, b - a));
        prow.push_back(g.pattern.substr(a));
      }
      for (auto& r : prow)
        if (r.empty()) fail(file, ln, "pattern " + g.pattern + ": an empty pattern row");
      auto rows = list(t[4], "rows"), cols = list(t[6], "cols");
      if (rows.size() != prow.size())
        fail(file, ln, "pattern " + g.pattern + " has " + std::to_string(prow.size()) + " rows, rows names " +
                           std::to_string(rows.size()));
      for (auto& r : prow)
        if (r.size() != cols.size())
          fail(file, ln, "pattern row " + r + " has " + std::to_string(r.size()) + " places, cols names " +
                             std::to_string(cols.size()));
      std::vector<long> c2;
      for (auto& c : cols) {
        c2.push_back(col2Of(c));
        if (std::count(c2.begin(), c2.end(), c2.back()) > 1) fail(file, ln, "col " + c + " given twice");
      }
      std::set<std::string> rowSeen(rows.begin(), rows.end());
      if (rowSeen.size() != rows.size()) fail(file, ln, "a row named twice in " + t[4]);
      // letter -> its devices, handed out in reading order
      std::map<char, std::vector<std::string>> devs;
      std::map<char, size_t> used;
      for (size_t k = 7; k < t.size(); ++k) {
        auto eq = t[k].find('=');
        if (eq != 1 || t[k][0] < 'A' || t[k][0] > 'Z') fail(file, ln, "expected <letter>=<device>,.. not " + t[k]);
        if (devs.count(t[k][0])) fail(file, ln, std::string("letter ") + t[k][0] + " given twice");
        devs[t[k][0]] = list(t[k].substr(2), "device");
      }
      if (devs.size() < 2) fail(file, ln, std::string("expected '") + form + "'");
      for (size_t r = 0; r < prow.size(); ++r)
        for (size_t k = 0; k < prow[r].size(); ++k) {
          char L = prow[r][k];
          auto it = devs.find(L);
          if (it == devs.end()) fail(file, ln, std::string("letter ") + L + " of the pattern has no devices");
          if (used[L] == it->second.size())
            fail(file, ln, std::string("letter ") + L + " has " + std::to_string(it->second.size()) +
                               " devices, fewer than its places in " + g.pattern);
          PlaceLine p;
          p.dev = it->second[used[L]++];
          p.row = rows[r];
          p.col2 = c2[k];
          p.mirror = p.col2 > pl.columns - 1;  // right of the cell's axis: the mirror image of its partner
          p.line = ln;
          if (pl.place(p.dev)) fail(file, ln, "device " + p.dev + " placed twice");
          pl.places.push_back(p);
          g.devs.push_back(p.dev);
        }
      for (auto& [L, d] : devs)
        if (used[L] != d.size())
          fail(file, ln, std::string("letter ") + L + " has " + std::to_string(d.size()) + " devices, more than its " +
                             std::to_string(used[L]) + " places in " + g.pattern);
      pl.groups.push_back(g);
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
    } else if (kw == "wide") {
      count(4, "wide <net> <tracks 1..3> <cuts 1..4>");
      long k = num(2, "tracks"), c = num(3, "cuts");
      if (k < 1 || k > 3) fail(file, ln, "tracks " + t[2] + " out of range 1..3");
      if (c < 1 || c > 4) fail(file, ln, "cuts " + t[3] + " out of range 1..4 (a 2 x 2 array at most)");
      for (auto& w : pl.wides)
        if (w.net == t[1]) fail(file, ln, "wide " + t[1] + " given twice");
      pl.wides.push_back({t[1], static_cast<int>(k), static_cast<int>(c), ln});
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
  for (auto& g : pl.groups)
    for (auto& d : g.devs) {
      const Device* a = n.find(d);
      const Device* first = n.find(g.devs[0]);
      if (!a) fail(f, g.line, "group " + g.name + " names device " + d + " that is not in " + n.file);
      // the drawn check (checks/centroid.py) measures emitter windows
      if (a->pcell != "npn13G2") fail(f, g.line, "group " + g.name + ": " + d + " is a " + a->pcell + "; groups hold npn13G2 only");
      if (a->key() != first->key())
        fail(f, g.line, "group " + g.name + ": different variants (" + first->key() + " / " + a->key() + ")");
    }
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
  for (auto& w : pl.wides) {
    if (!n.hasNet(w.net)) fail(f, w.line, "wide " + w.net + ": no such net in " + n.file);
    if (isRailNet(w.net)) fail(f, w.line, "wide " + w.net + ": it is a rail of the template");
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
