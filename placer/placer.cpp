#include "placer/placer.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>

#include "parsers/rules.h"

namespace agil {

std::string Terminal::label() const { return inst < 0 ? "pin " + pinName : term; }

Box transformBox(const Box& b, int x, int y, bool my) {
  if (my) return mkbox(x - X1(b), y + Y0(b), x - X0(b), y + Y1(b));
  return mkbox(x + X0(b), y + Y0(b), x + X1(b), y + Y1(b));
}

// nearest grid point; a tie goes away from `axis`, so that two devices placed
// symmetric about the cell's axis stay symmetric after snapping (and the
// pair next to the axis does not move closer together)
static long snap(long v, long g, long axis) {
  long lo = (v >= 0 ? v / g : -((-v + g - 1) / g)) * g, hi = lo + g;
  if (v - lo != hi - v) return v - lo < hi - v ? lo : hi;
  return std::labs(lo - axis) >= std::labs(hi - axis) ? lo : hi;
}

Placed placeCell(const Netlist& n, const Place& pl, const Template& t, const Footprints& fps) {
  if (t.tap_policy == "one_ptap1_per_cell") {
    int taps = 0;
    for (auto& d : n.devices) taps += d.pcell == "ptap1";
    if (taps != 1)
      fail(t.file, t.tapLine, "tap_policy one_ptap1_per_cell: " + n.file + " has " + std::to_string(taps) + " ptap1");
  }
  Placed P;
  P.cell = n.name;
  P.width = static_cast<int>(pl.columns * t.column_pitch);
  P.height = static_cast<int>(t.slice_height);
  for (auto& d : n.devices) {
    const Footprint* fp = fps.find(d.key());
    if (!fp) fail(n.file, d.line, d.name + ": no footprint for " + d.key() + " in " + fps.file);
    for (auto& term : fp->terms)
      if (d.netOf(term.name).empty())
        fail(fps.file, term.line, "term " + term.name + " is not a terminal of " + d.pcell + " (" + d.name + ")");
    for (auto& term : d.terms) {
      bool found = false;
      for (auto& ft : fp->terms) found |= ft.name == term;
      if (!found) fail(fps.file, fp->line, d.key() + ": no term " + term + " (needed by " + d.name + ")");
    }
    const PlaceLine* p = pl.place(d.name);
    long cx = (p->col2 + 1) * t.column_pitch / 2 + p->dx;
    Box ob = transformBox(fp->bbox, 0, 0, p->mirror);
    // the bbox centre goes on the column centre + dx; x snaps to the 5 nm
    // manufacturing grid only (the terminals are wide enough for the router's
    // stubs), so every column keeps its full margin to the cell edge
    long ox = snap(cx - (X0(ob) + X1(ob)) / 2, rules::kMfgGrid, P.width / 2);
    long oy = snap(pl.row(p->row)->y + p->dy, t.grid, 0);
    Inst in{&d, fp, static_cast<int>(ox), static_cast<int>(oy), p->mirror, transformBox(fp->bbox, ox, oy, p->mirror)};
    if (X0(in.bbox) < 0 || Y0(in.bbox) < 0 || X1(in.bbox) > P.width || Y1(in.bbox) > P.height)
      fail(pl.file, p->line, d.name + ": bbox (" + std::to_string(X0(in.bbox)) + "," + std::to_string(Y0(in.bbox)) +
                                 ")-(" + std::to_string(X1(in.bbox)) + "," + std::to_string(Y1(in.bbox)) +
                                 ") outside the cell " + std::to_string(P.width) + "x" + std::to_string(P.height));
    for (size_t k = 0; k < P.insts.size(); ++k)
      if (overlaps(P.insts[k].bbox, in.bbox))
        fail(pl.file, p->line, d.name + ": bbox overlaps " + P.insts[k].dev->name);
    int idx = static_cast<int>(P.insts.size());
    P.insts.push_back(in);
    for (auto& name : d.terms) {
      Terminal term{idx, d.name + "." + name, d.netOf(name), {}, ""};
      for (auto& ft : fp->terms)
        if (ft.name == name) {
          Box b = transformBox(ft.box, in.x, in.y, in.my);
          P.shapes.push_back({ft.layer, b, term.net, idx, term.term});
          term.shapes.push_back({ft.layer, b});
        }
      P.terms.push_back(term);
    }
    for (auto& s : fp->shapes)
      P.shapes.push_back({s.layer, transformBox(s.box, in.x, in.y, in.my), s.term.empty() ? "" : d.netOf(s.term), idx,
                          s.term.empty() ? "" : d.name + "." + s.term});
  }
  // mirror groups: the placed geometry must be symmetric about x = width/2
  for (auto& m : pl.mirrors) {
    const Inst *a = nullptr, *b = nullptr;
    for (auto& in : P.insts) {
      if (in.dev->name == m.a) a = &in;
      if (in.dev->name == m.b) b = &in;
    }
    if (a->x + b->x != P.width || a->y != b->y || a->my == b->my)
      fail(pl.file, m.line, "mirror " + m.a + " " + m.b + ": origins (" + std::to_string(a->x) + "," +
                                std::to_string(a->y) + ") and (" + std::to_string(b->x) + "," + std::to_string(b->y) +
                                ") are not symmetric about x = " + std::to_string(P.width / 2));
  }
  // common-centroid groups: each letter's emitter centroid (the E terminal's
  // centre, after snapping) within the template's centroid_tol of the others'
  for (auto& g : pl.groups) {
    std::map<char, std::vector<std::pair<double, double>>> at;
    std::string letters;
    for (char c : g.pattern)
      if (c != '/') letters += c;
    for (size_t k = 0; k < g.devs.size(); ++k)
      for (auto& term : P.terms)
        if (term.term == g.devs[k] + ".E") {
          const Box& b = term.shapes[0].second;
          at[letters[k]].push_back({(X0(b) + X1(b)) / 2.0, (Y0(b) + Y1(b)) / 2.0});
        }
    std::vector<std::pair<char, std::pair<double, double>>> cen;
    for (auto& [L, pts] : at) {
      double x = 0, y = 0;
      for (auto& p : pts) x += p.first, y += p.second;
      cen.push_back({L, {x / pts.size(), y / pts.size()}});
    }
    for (size_t i = 0; i < cen.size(); ++i)
      for (size_t j = i + 1; j < cen.size(); ++j) {
        double d = std::hypot(cen[i].second.first - cen[j].second.first, cen[i].second.second - cen[j].second.second);
        if (d > t.centroid_tol) {
          char buf[200];
          std::snprintf(buf, sizeof buf, "group %s: centroids of %c (%.1f, %.1f) and %c (%.1f, %.1f) lie %.1f nm apart, more than centroid_tol %ld",
                        g.name.c_str(), cen[i].first, cen[i].second.first, cen[i].second.second, cen[j].first,
                        cen[j].second.first, cen[j].second.second, d, t.centroid_tol);
          fail(pl.file, g.line, buf);
        }
      }
  }
  // rails span the full width, centred on the cell edges; VB on its own track
  int hw = static_cast<int>(t.rail_width / 2);
  P.rails.push_back({t.rail_layer, mkbox(0, P.height - hw, P.width, P.height + hw), "GND", -1, ""});
  P.rails.push_back({t.rail_layer, mkbox(0, -hw, P.width, hw), "VEE", -1, ""});
  int sb = static_cast<int>(t.strap_band / 2);
  for (int yc : {P.height, 0})
    if (sb > 0)
      for (Layer l : {Layer::Metal2, Layer::Metal3, Layer::Via1, Layer::Via2})
        P.keepouts.push_back({l, mkbox(0, yc - sb, P.width, yc + sb), "", -1, ""});
  int vw = static_cast<int>(t.vb_width / 2);
  P.rails.push_back({t.vb_layer, mkbox(0, static_cast<int>(t.vb_y) - vw, P.width, static_cast<int>(t.vb_y) + vw), "VB", -1, ""});
  // device metal must clear the rails (wide-metal spacing), the router cannot fix that
  for (auto& s : P.shapes)
    for (auto& r : P.rails)
      if (s.layer == r.layer && s.net != r.net &&
          overlaps(grown(r.box, rules::spacing(metalIndex(r.layer), true)), s.box)) {
        const Inst& in = P.insts[s.inst];
        fail(pl.file, pl.place(in.dev->name)->line,
             in.dev->name + ": " + layerName(s.layer) + " too close to the " + r.net + " rail");
      }
  for (auto& p : pl.pins) {
    Box b = mkbox(static_cast<int>(p.x) - 145, static_cast<int>(p.y) - 145, static_cast<int>(p.x) + 145,
                  static_cast<int>(p.y) + 145);
    P.pins.push_back({p.layer, b, p.net, -1, ""});
    Terminal term{-1, "pin " + p.net, p.net, {{p.layer, b}}, p.net};
    P.terms.push_back(term);
  }
  return P;
}

}  // namespace agil
