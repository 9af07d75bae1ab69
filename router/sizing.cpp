// Wires and vias sized for the current they carry (specification 5.7): a
// net's class (its widest wire, largest via array) from its largest current,
// then each unit edge, via and stub of the routed tree from the current that
// crosses it in each state of the DC proof, all with the template's margin.
#include <cmath>
#include <cstdio>
#include <functional>
#include <numeric>
#include <set>
#include <algorithm>

#include "parsers/rules.h"
#include "router/router.h"

namespace agil {

namespace {

double marginOf(const Template& t) { return t.em_margin_pct / 100.0; }

std::string amps(double a) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.4g mA", a * 1e3);
  return buf;
}

// per state, the current a target feeds into its net: a port's current into
// the cell, minus a device terminal's current into the device
std::vector<double> injection(const Target& tg, const Currents& c) {
  bool port = isPort(tg);
  std::string key = port ? tg.label.substr(tg.label.find(' ') + 1) : tg.label;
  const auto& m = port ? c.port : c.term;
  auto it = m.find(key);
  if (it == m.end()) fail(c.file + ": no current of " + (port ? "port " : "terminal ") + key);
  std::vector<double> v = it->second;
  if (!port)
    for (double& x : v) x = -x;
  return v;
}

// the largest current a net's wiring can carry in any state: half the sum of
// the magnitudes it is fed and drained with
double netCurrent(const std::vector<std::vector<double>>& inj, int states) {
  double worst = 0;
  for (int s = 0; s < states; ++s) {
    double sum = 0;
    for (auto& v : inj) sum += std::fabs(v[s]);
    worst = std::max(worst, sum / 2);
  }
  return worst;
}

// shapes that overlap or share an edge of positive length (a corner is no join)
bool joined(const Box& a, const Box& b) {
  int ix = std::min(X1(a), X1(b)) - std::max(X0(a), X0(b));
  int iy = std::min(Y1(a), Y1(b)) - std::max(Y0(a), Y0(b));
  return ix >= 0 && iy >= 0 && (ix > 0 || iy > 0);
}

// the two legs of a pair stay mirror images: each takes the larger size of
// the two, where both are routed alike (both thin or both at the class size:
// a thin part was checked at the template's size only)
void symmetric(RouteResult& r, const Place& place, bool& again) {
  const GridInfo& g = r.grid;
  for (auto& pr : place.pairs) {
    NetRoute *a = nullptr, *b = nullptr;
    for (auto& n : r.nets) {
      if (n.net == pr.p) a = &n;
      if (n.net == pr.n) b = &n;
    }
    if (!a || !b) continue;
    for (int m = 0; m < 3; ++m)
      for (auto& [e, w] : a->width[m]) {
        int x = g.mirror(e.first), y = g.mirror(e.second);
        auto it = b->width[m].find({std::min(x, y), std::max(x, y)});
        if (it == b->width[m].end() || a->thinEdge(m, e) != b->thinEdge(m, it->first)) continue;
        if (w != it->second) w = it->second = std::max(w, it->second), again = true;
      }
    for (int v = 0; v < 2; ++v)
      for (auto& [p, nc] : a->cuts[v]) {
        auto it = b->cuts[v].find(g.mirror(p));
        if (it == b->cuts[v].end() || a->thinVia(v, p) != b->thinVia(v, it->first)) continue;
        if (nc != it->second) nc = it->second = std::max(nc, it->second), again = true;
      }
  }
}

// a wire drawn narrower than the router checked it may leave a notch next to
// the net's own metal: such a run goes back to the class width. Each pass but
// the last raises one of the net's unit edges to the class width, which it
// keeps: at most one pass more than the net has unit edges.
void notches(RouteResult& r, bool& again) {
  for (auto& n : r.nets) {
    auto cl = r.classes.find(n.net);
    if (cl == r.classes.end()) continue;
    size_t edges = n.edges[0].size() + n.edges[1].size() + n.edges[2].size();
    bool changed = true;
    for (size_t pass = 0; changed; ++pass) {
      if (pass == edges + 1)
        fail("net " + n.net + ": runs still widened after " + std::to_string(pass) +
             " passes, one more than its unit edges");
      changed = false;
      std::vector<DrawnShape> d;
      std::vector<std::vector<std::pair<int, int>>> runs;
      drawNet(r, n, d, &runs);
      for (size_t i = 0; i < d.size(); ++i)
        for (size_t j = 0; j < d.size(); ++j) {
          int m = metalIndex(d[i].layer);
          if (i == j || runs[i].empty() || m < 0 || d[j].layer != d[i].layer) continue;
          bool wide = rules::isWide(m, d[i].box) || rules::isWide(m, d[j].box);
          if (joined(d[i].box, d[j].box) || !overlaps(grown(d[i].box, rules::spacing(m, wide)), d[j].box)) continue;
          for (auto& e : runs[i]) {
            if (n.thinEdge(m, e)) continue;  // checked at the template's width
            int& w = n.width[m][e];
            int full = static_cast<int>(2 * r.grid.hw[m] + r.grid.g * (cl->second.tracks[m] - 1));
            if (w < full) w = full, changed = again = true;
          }
        }
    }
  }
}

}  // namespace

bool isPort(const Target& t) { return t.label.rfind("rail ", 0) == 0 || t.label.rfind("pin ", 0) == 0; }

bool thinCurrent(const Template& t, double a) {
  double k = marginOf(t) * a;
  return tracksFor(t, 0, k) == 1 && tracksFor(t, 1, k) == 1 && tracksFor(t, 2, k) == 1 && cutsFor(k) == 1;
}

double targetCurrent(const Target& tg, const Currents& c) {
  double big = 0;
  for (double x : injection(tg, c)) big = std::max(big, std::fabs(x));
  return big;
}

int wireWidth(const Template& t, int m, int tracks) {
  return static_cast<int>(t.wire_width[m] + (tracks - 1) * t.grid);
}

int tracksFor(const Template& t, int m, double a) {
  for (int k = 1; k <= 20; ++k)
    if (rules::lineLimit(m, wireWidth(t, m, k)) >= a) return k;
  fail("a current of " + amps(a) + " needs a wire wider than 20 tracks");
}

int cutsFor(double a) { return std::max(1, static_cast<int>(std::ceil(a / rules::kViaI - 1e-9))); }

int arrayHalf(int cuts) {
  int k = static_cast<int>(std::ceil(std::sqrt(static_cast<double>(cuts)) - 1e-9));
  return ((k - 1) * rules::kCutPitch + rules::kCut) / 2;
}

std::vector<Box> arrayCuts(int x, int y, int n, int dir) {
  int k = static_cast<int>(std::ceil(std::sqrt(static_cast<double>(n)) - 1e-9));
  int o = (k - 1) * rules::kCutPitch / 2, c = rules::kCut / 2;
  std::vector<Box> out;
  for (int j = 0; j < k && static_cast<int>(out.size()) < n; ++j)
    for (int i = 0; i < k && static_cast<int>(out.size()) < n; ++i) {
      // rows from the bottom, each from the left (dir -1: from the right, the mirror image)
      int cx = x + dir * (-o + i * rules::kCutPitch), cy = y - o + j * rules::kCutPitch;
      out.push_back(mkbox(cx - c, cy - c, cx + c, cy + c));
    }
  return out;
}

std::pair<int, int> wireSpan(const GridInfo& g, int m, int tracks, int dir) {
  int lo = g.hw[m] + g.g * ((tracks - 1) / 2), hi = g.hw[m] + g.g * (tracks / 2);
  return dir < 0 ? std::make_pair(-hi, lo) : std::make_pair(-lo, hi);
}

Box blockBox(const GridInfo& g, int m, int tracks, int dir, int x, int y) {
  auto sx = wireSpan(g, m, tracks, dir), sy = wireSpan(g, m, tracks, 1);
  return mkbox(x + sx.first, y + sy.first, x + sx.second, y + sy.second);
}

std::pair<int, int> arrayCentre(const GridInfo& g, const NetClass& c, int x, int y) {
  Box b = blockBox(g, 1, c.tracks[1], c.dir, x, y);
  return {(X0(b) + X1(b)) / 2, (Y0(b) + Y1(b)) / 2};
}

Box padBox(const GridInfo& g, const NetClass& c, int x, int y) {
  // the Metal2 wire's block and the array with its 50 nm enclosure, at least the one-cut pad
  Box b = blockBox(g, 1, c.tracks[1], c.dir, x, y);
  auto [cx, cy] = arrayCentre(g, c, x, y);
  int a = arrayHalf(c.cuts) + (rules::kPad - rules::kCut) / 2, p = rules::kPad / 2;
  return mkbox(std::min({X0(b), cx - a, x - p}), std::min({Y0(b), cy - a, y - p}), std::max({X1(b), cx + a, x + p}),
               std::max({Y1(b), cy + a, y + p}));
}

std::pair<int, int> stubSpan(const GridInfo& g, const NetClass* c, const Stub& s) {
  if (!c || s.thin) return {-g.hw[s.layer], g.hw[s.layer]};
  bool vertical = s.len == 0 || s.x0 == s.x1;  // across is x
  return wireSpan(g, s.layer, c->tracks[s.layer], vertical ? c->dir : 1);
}

int stubReach(const GridInfo& g, const NetClass* c, const Stub& s) {
  int hw0 = g.hw[s.layer];
  if (!c || s.thin || !s.cover || s.len == 0) return hw0;
  // as far as the pad reaches either way (one track off its node: 600 nm), and
  // so far that the stub, terminal included, is as thick as the net's wire is wide
  Box pad = padBox(g, *c, 0, 0);
  auto span = wireSpan(g, s.layer, c->tracks[s.layer], 1);
  int wide = span.second - span.first;
  if (s.x0 == s.x1) return std::max({hw0, Y1(pad), -Y0(pad), wide - s.len - (Y1(s.term) - Y0(s.term))});
  return std::max({hw0, X1(pad), -X0(pad), wide - s.len - (X1(s.term) - X0(s.term))});
}

Box stubBox(const Stub& s, std::pair<int, int> across, int hw0) {
  auto [lo, hi] = across;
  if (s.len == 0) return mkbox(s.x0 + lo, s.y0 + lo, s.x0 + hi, s.y0 + hi);
  const Box& t = s.term;
  if (s.x0 == s.x1) {  // vertical: across is x
    int far = s.y0 + (s.y1 > s.y0 ? -hw0 : hw0);
    int end = !s.cover ? s.y1 : s.y1 > s.y0 ? Y1(t) : Y0(t);
    int a = s.x0 + lo, b = s.x0 + hi;
    if (s.cover) a = std::min(a, X0(t)), b = std::max(b, X1(t));
    return mkbox(a, std::min(far, end), b, std::max(far, end));
  }
  int far = s.x0 + (s.x1 > s.x0 ? -hw0 : hw0);
  int end = !s.cover ? s.x1 : s.x1 > s.x0 ? X1(t) : X0(t);
  int a = s.y0 + lo, b = s.y0 + hi;
  if (s.cover) a = std::min(a, Y0(t)), b = std::max(b, Y1(t));
  return mkbox(std::min(far, end), a, std::max(far, end), b);
}

std::map<std::string, NetClass> netClasses(const std::vector<Target>& targets, const Currents& c,
                                           const Template& t) {
  std::map<std::string, int> count;
  for (auto& tg : targets) ++count[tg.net];
  std::map<std::string, std::vector<std::vector<double>>> inj;
  for (auto& tg : targets)
    if (count[tg.net] >= 2) inj[tg.net].push_back(injection(tg, c));  // a lone target is never routed
  std::map<std::string, NetClass> out;
  double k = marginOf(t);
  for (auto& [net, v] : inj) {
    NetClass nc;
    nc.current = netCurrent(v, c.states);
    int tracks[3];
    bool wide = false;
    for (int m = 0; m < 3; ++m) {
      tracks[m] = nc.tracks[m] = tracksFor(t, m, k * nc.current);
      wide |= tracks[m] > 1;
    }
    nc.cuts = cutsFor(k * nc.current);
    // a wide Metal1 run would not pass between the device bars: Metal1 stubs and via pads only
    nc.noPlanar[0] = tracks[0] > 1;
    if (wide || nc.cuts > 1) out[net] = nc;
  }
  return out;
}

void sizeRoutes(RouteResult& r, const Place& place, const Currents& c, const Template& t) {
  const GridInfo& g = r.grid;
  int NP = g.NX * g.NY;
  double k = marginOf(t);
  for (auto& n : r.nets) {
    auto cl = r.classes.find(n.net);
    if (cl == r.classes.end()) continue;
    const NetClass& nc = cl->second;
    // the tree: grid vertices m*NP+p, target vertices 3*NP+t
    struct E {
      int u, v, kind, m, a, b;  // kind 0 wire (m, a-b), 1 via (m = via layer, a = node), 2 stub (a = index)
    };
    std::vector<E> es;
    // (a net whose terminals all touch its rail has no wiring)
    for (int m = 0; m < 3; ++m)
      for (auto& e : n.edges[m]) es.push_back({m * NP + e.first, m * NP + e.second, 0, m, e.first, e.second});
    for (int v = 0; v < 2; ++v)
      for (int p : n.vias[v]) es.push_back({v * NP + p, (v + 1) * NP + p, 1, v, p, 0});
    for (size_t i = 0; i < n.stubs.size(); ++i) {
      auto& s = n.stubs[i];
      es.push_back({s.layer * NP + s.node, 3 * NP + s.target, 2, s.layer, static_cast<int>(i), 0});
    }
    std::map<int, int> parent;
    std::function<int(int)> find = [&](int a) {
      auto it = parent.find(a);
      if (it == parent.end() || it->second == a) return parent[a] = a;
      return it->second = find(it->second);
    };
    std::map<int, std::vector<std::pair<int, int>>> adj;  // vertex -> (other vertex, edge index)
    for (size_t i = 0; i < es.size(); ++i) {
      int a = find(es[i].u), b = find(es[i].v);
      if (a == b) fail("net " + n.net + ": its routed wiring has a loop; its currents cannot be split");
      parent[a] = b;
      adj[es[i].u].push_back({es[i].v, static_cast<int>(i)});
      adj[es[i].v].push_back({es[i].u, static_cast<int>(i)});
    }
    if (es.empty()) continue;
    // injections at the targets the tree reaches
    std::map<int, std::vector<double>> inj;
    double big = 0;
    for (auto& s : n.stubs)
      if (!inj.count(3 * NP + s.target)) {
        inj[3 * NP + s.target] = injection(r.targets[s.target], c);
        for (double x : inj[3 * NP + s.target]) big = std::max(big, std::fabs(x));
      }
    // a rail's current also feeds the terminals whose own metal lies on it
    // (a load's head on GND): they draw theirs through the rail, not the tree
    std::set<int> inTree;
    for (auto& s : n.stubs) inTree.insert(s.target);
    for (int t : std::set<int>(inTree)) {
      if (r.targets[t].label.rfind("rail ", 0) != 0) continue;
      std::vector<int> onRail{t};
      // each pass but the last adds a terminal: at most one pass more than the targets
      for (size_t pass = 0, grew = 1; grew; ++pass) {
        if (pass > r.targets.size()) fail("net " + n.net + ": terminals on its rail still found after " + std::to_string(pass) + " passes");
        grew = 0;
        for (size_t u = 0; u < r.targets.size(); ++u) {
          if (r.targets[u].net != n.net || inTree.count(static_cast<int>(u)) ||
              std::find(onRail.begin(), onRail.end(), static_cast<int>(u)) != onRail.end())
            continue;
          bool on = false;
          for (int j : onRail)
            for (auto& [ma, a] : r.targets[u].shapes)
              for (auto& [mb, b] : r.targets[j].shapes) on |= ma >= 0 && ma == mb && joined(a, b);
          if (on) onRail.push_back(static_cast<int>(u)), grew = 1;
        }
      }
      for (size_t k = 1; k < onRail.size(); ++k) {
        auto v = injection(r.targets[onRail[k]], c);
        for (int st = 0; st < c.states; ++st) inj[3 * NP + t][st] += v[st];
      }
    }
    // subtree sums from a root, in reverse DFS order
    int root = es.front().u;
    std::vector<int> order{root};
    std::map<int, int> up;  // vertex -> edge to its parent
    up[root] = -1;
    // each vertex of the tree once: at most as many as adj holds
    for (size_t i = 0; i < order.size(); ++i)
      for (auto [w, ei] : adj[order[i]])
        if (!up.count(w)) {
          up[w] = ei;
          order.push_back(w);
          if (order.size() > adj.size())
            fail("net " + n.net + ": the walk of its tree passed the tree's " + std::to_string(adj.size()) + " vertices");
        }
    std::map<int, std::vector<double>> sum;
    std::vector<double> cur(es.size(), 0);
    for (auto it = order.rbegin(); it != order.rend(); ++it) {
      auto& s = sum[*it];
      if (s.empty()) s.assign(c.states, 0);
      if (inj.count(*it))
        for (int st = 0; st < c.states; ++st) s[st] += inj[*it][st];
      int ei = up[*it];
      if (ei < 0) break;
      for (int st = 0; st < c.states; ++st) cur[ei] = std::max(cur[ei], std::fabs(s[st]));
      int pv = es[ei].u == *it ? es[ei].v : es[ei].u;
      auto& ps = sum[pv];
      if (ps.empty()) ps.assign(c.states, 0);
      for (int st = 0; st < c.states; ++st) ps[st] += s[st];
    }
    for (int st = 0; st < c.states; ++st)
      if (std::fabs(sum[root][st]) > std::max(1e-8, 1e-4 * big))
        fail("net " + n.net + ": its terminal currents do not sum to zero in state " + std::to_string(st + 1) + " (" +
             amps(sum[root][st]) + "): a terminal of the net is missing from " + c.file);
    // each part for its own current, never beyond the size it was routed at
    auto classTracks = [&](int m) { return nc.tracks[m]; };
    auto over = [&](const std::string& what, int p, double a) {
      fail("net " + n.net + ": " + what + " at (" + std::to_string(g.x(p)) + "," + std::to_string(g.y(p)) +
           ") carries " + amps(a) + " (margin included), more than the size it was routed at");
    };
    static const char* kName[3] = {"Metal1", "Metal2", "Metal3"};
    auto fl = r.floors.find(n.net);   // a wide line's floor, never on a thin branch
    for (size_t i = 0; i < es.size(); ++i) {
      const E& e = es[i];
      double a = k * cur[i];
      if (e.kind == 0) {
        int need = tracksFor(t, e.m, a);
        if (need > (n.thinEdge(e.m, {e.a, e.b}) ? 1 : classTracks(e.m))) over(std::string(kName[e.m]) + " wire", e.a, a);
        if (fl != r.floors.end() && e.m > 0 && !n.thinEdge(e.m, {e.a, e.b})) need = std::max(need, fl->second.first);
        n.width[e.m][{e.a, e.b}] = wireWidth(t, e.m, need);
      } else if (e.kind == 1) {
        int need = cutsFor(a);
        if (need > (n.thinVia(e.m, e.a) ? 1 : nc.cuts)) over(e.m ? "Via2" : "Via1", e.a, a);
        if (fl != r.floors.end() && !n.thinVia(e.m, e.a)) need = std::max(need, fl->second.second);
        n.cuts[e.m][e.a] = need;
      } else {  // a wide stub at the class width, covering a device terminal: drawn as the router checked it
        Stub& s = n.stubs[e.a];
        if (tracksFor(t, e.m, a) > (s.thin ? 1 : classTracks(e.m))) over(std::string(kName[e.m]) + " stub", s.node, a);
        s.cover = !s.thin && !isPort(r.targets[s.target]);
      }
    }
  }
  settleSizes(r, place, settlePasses(r));
}

long settlePasses(const RouteResult& r) {
  long edges = 0;
  for (auto& n : r.nets)
    if (r.classes.count(n.net))
      for (int m = 0; m < 3; ++m) edges += static_cast<long>(n.width[m].size());
  return 2 + 2 * edges;
}

void settleSizes(RouteResult& r, const Place& place, long maxPasses) {
  bool again = true;
  for (long pass = 0; again; ++pass) {
    if (pass == maxPasses)
      fail("sizing did not settle: pair legs or notches still changed sizes on pass " + std::to_string(pass) +
           ", the last one allowed");
    again = false;
    symmetric(r, place, again);
    notches(r, again);
  }
}

}  // namespace agil
