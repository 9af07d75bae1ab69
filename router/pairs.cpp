// Differential pairs: route P, take its mirror image about the cell's
// vertical axis as N, and where that image collides (both legs crossing the
// axis, e.g. a cross-coupled pair) move the colliding straight run of N to
// the nearest free parallel track, keeping the leg lengths equal when the
// run's two ends leave it in opposite directions.
#include <algorithm>
#include <functional>
#include <map>
#include <numeric>
#include <tuple>

#include "router/router_impl.h"

namespace agil {

NetRoute mirrorRoute(const NetRoute& r, const GridInfo& g, const std::map<int, int>& targetMap,
                     const std::vector<std::vector<Access>>& access, bool& ok) {
  NetRoute m;
  ok = true;
  for (int l = 0; l < 3; ++l)
    for (auto& e : r.edges[l]) {
      int a = g.mirror(e.first), b = g.mirror(e.second);
      m.edges[l].insert({std::min(a, b), std::max(a, b)});
    }
  for (int v = 0; v < 2; ++v)
    for (int p : r.vias[v]) m.vias[v].insert(g.mirror(p));
  for (auto& [l, p] : r.thin) m.thin.insert({l, g.mirror(p)});
  for (auto& s : r.stubs) {
    auto it = targetMap.find(s.target);
    const Access* found = nullptr;
    if (it != targetMap.end())
      for (auto& a : access[it->second])
        if (a.layer == s.layer && a.node == g.mirror(s.node) && a.len == s.len) found = &a;
    if (!found) {
      ok = false;
      continue;
    }
    m.stubs.push_back({found->layer, found->node, it->second, found->len, found->box, g.x(found->node),
                       g.y(found->node), found->x1, found->y1});
    m.stubs.back().term = found->term;
    m.stubs.back().thin = s.thin;
  }
  return m;
}

// drop dead ends that reach no terminal; each pass but the last drops a unit
// edge or a via: at most one pass more than the route has of them
void pruneRoute(NetRoute& r, const GridInfo&) {
  size_t parts = r.edges[0].size() + r.edges[1].size() + r.edges[2].size() + r.vias[0].size() + r.vias[1].size();
  bool changed = true;
  for (size_t pass = 0; changed; ++pass) {
    if (pass == parts + 1)
      fail("net " + r.net + ": dead ends still dropped after " + std::to_string(pass) +
           " passes, one more than its unit edges and vias");
    changed = false;
    std::map<std::pair<int, int>, int> deg;
    for (int m = 0; m < 3; ++m)
      for (auto& e : r.edges[m]) {
        ++deg[{m, e.first}];
        ++deg[{m, e.second}];
      }
    for (int v = 0; v < 2; ++v)
      for (int p : r.vias[v]) {
        ++deg[{v, p}];
        ++deg[{v + 1, p}];
      }
    std::set<std::pair<int, int>> stubbed;
    for (auto& s : r.stubs) stubbed.insert({s.layer, s.node});
    auto dead = [&](int m, int p) { return deg[{m, p}] <= 1 && !stubbed.count({m, p}); };
    for (int m = 0; m < 3; ++m)
      for (auto it = r.edges[m].begin(); it != r.edges[m].end();) {
        if (dead(m, it->first) || dead(m, it->second)) {
          it = r.edges[m].erase(it);
          changed = true;
        } else {
          ++it;
        }
      }
    for (int v = 0; v < 2; ++v)
      for (auto it = r.vias[v].begin(); it != r.vias[v].end();) {
        if (dead(v, *it) || dead(v + 1, *it)) {
          it = r.vias[v].erase(it);
          changed = true;
        } else {
          ++it;
        }
      }
  }
}

bool routeConnected(const NetRoute& r, const GridInfo& g) {
  int NP = g.NX * g.NY;
  std::vector<int> parent(3 * NP);
  std::iota(parent.begin(), parent.end(), 0);
  std::function<int(int)> find = [&](int a) { return parent[a] == a ? a : parent[a] = find(parent[a]); };
  auto unite = [&](int a, int b) { parent[find(a)] = find(b); };
  std::vector<int> used;
  for (int m = 0; m < 3; ++m)
    for (auto& e : r.edges[m]) {
      unite(m * NP + e.first, m * NP + e.second);
      used.push_back(m * NP + e.first);
    }
  for (int v = 0; v < 2; ++v)
    for (int p : r.vias[v]) {
      unite(v * NP + p, (v + 1) * NP + p);
      used.push_back(v * NP + p);
    }
  // stubs onto one target are joined through the target's own metal
  std::map<int, int> onTarget;
  for (auto& s : r.stubs) {
    int u = s.layer * NP + s.node;
    used.push_back(u);
    if (onTarget.count(s.target)) unite(u, onTarget[s.target]);
    onTarget[s.target] = u;
  }
  for (int u : used)
    if (find(u) != find(used.front())) return false;
  return true;
}

namespace {

void addLine(std::set<std::pair<int, int>>& edges, int a, int b, int step) {
  if (a > b) std::swap(a, b);
  for (int p = a; p < b; p += step) edges.insert({p, p + step});
}

}  // namespace

// move the straight run `run` (on metal m, along `step`) by d tracks across;
// what hangs on the run is reconnected, vias picked by `mask` move along
bool shiftRun(const NetRoute& t, int m, const std::vector<int>& run, int step, int d, unsigned mask, const GridInfo& g,
              NetRoute& out) {
  int perp = step == 1 ? g.NX : 1;
  auto sh = [&](int p) { return p + d * perp; };
  for (int p : run) {
    int ix = p % g.NX + (perp == 1 ? d : 0), iy = p / g.NX + (perp == 1 ? 0 : d);
    if (ix < 0 || ix >= g.NX || iy < 0 || iy >= g.NY || !g.valid(sh(p))) return false;
  }
  out = t;
  auto has = [&](int a, int b) { return t.edges[m].count({std::min(a, b), std::max(a, b)}) > 0; };
  for (size_t k = 0; k + 1 < run.size(); ++k) {
    out.edges[m].erase({std::min(run[k], run[k + 1]), std::max(run[k], run[k + 1])});
    out.edges[m].insert({std::min(sh(run[k]), sh(run[k + 1])), std::max(sh(run[k]), sh(run[k + 1]))});
  }
  // thinness moves node by node: where a node of the run lands, and on the
  // line that joins it to its old place, the route is thin where the node was
  // thin and wide where it was wide (a wide node landing on a thin branch's
  // node makes that node wide, its current passes there now); a thin node
  // never turns a node of the route that was wide thin
  auto nodesOf = [](const NetRoute& r) {
    std::set<std::pair<int, int>> k;
    for (int l = 0; l < 3; ++l)
      for (auto& e : r.edges[l]) k.insert({l, e.first}), k.insert({l, e.second});
    for (int v = 0; v < 2; ++v)
      for (int p : r.vias[v]) k.insert({v, p}), k.insert({v + 1, p});
    return k;
  };
  auto old = nodesOf(t);
  auto carry = [&](int l, int p, bool line) {
    bool thin = t.thin.count({l, p}) > 0;
    for (int q = line ? p + (d > 0 ? perp : -perp) : sh(p);; q += d > 0 ? perp : -perp) {
      if (!thin) out.thin.erase({l, q});
      else if (!old.count({l, q}) || t.thin.count({l, q})) out.thin.insert({l, q});
      if (q == sh(p)) break;
    }
  };
  int bit = 0;
  for (size_t k = 0; k < run.size(); ++k) {
    int p = run[k];
    bool keep = false;
    for (int nb : {p + 1, p - 1, p + g.NX, p - g.NX}) {
      if (nb < 0 || nb >= g.NX * g.NY || !has(p, nb)) continue;
      bool inRun = (k > 0 && nb == run[k - 1]) || (k + 1 < run.size() && nb == run[k + 1]);
      keep |= !inRun;
    }
    for (auto& s : t.stubs) keep |= s.layer == m && s.node == p;
    for (int v = 0; v < 2; ++v) {
      if (!(v == m || v + 1 == m) || !t.vias[v].count(p)) continue;
      if ((mask >> bit++) & 1) {
        out.vias[v].erase(p);
        out.vias[v].insert(sh(p));
        addLine(out.edges[v == m ? v + 1 : v], p, sh(p), perp);
        carry(v == m ? v + 1 : v, p, true);
      } else {
        keep = true;
      }
    }
    if (keep) addLine(out.edges[m], p, sh(p), perp);
    carry(m, p, keep);
  }
  pruneRoute(out, g);
  return routeConnected(out, g);
}

static bool shapeLess(const std::pair<int, Box>& a, const std::pair<int, Box>& b) {
  return std::make_tuple(a.first, X0(a.second), Y0(a.second), X1(a.second), Y1(a.second)) <
         std::make_tuple(b.first, X0(b.second), Y0(b.second), X1(b.second), Y1(b.second));
}

bool Router::routePair(const PairLine& pair) {
  const GridInfo& g = res.grid;
  std::vector<int> tp = targetsOf(pair.p), tn = targetsOf(pair.n);
  // P's terminals mapped onto N's: mirror-group partner devices, mirrored pins
  std::map<int, int> map;
  for (int t : tp) {
    const Target& a = res.targets[t];
    std::string want;
    if (a.label.rfind("pin ", 0) == 0) {
      want = "pin " + pair.n;
    } else {
      auto dot = a.label.find('.');
      std::string dev = a.label.substr(0, dot);
      for (auto& mg : place_.mirrors) {
        if (mg.a == dev) want = mg.b + a.label.substr(dot);
        if (mg.b == dev) want = mg.a + a.label.substr(dot);
      }
    }
    auto mirrored = a.shapes;
    for (auto& s : mirrored) s.second = mkbox(g.W - X1(s.second), Y0(s.second), g.W - X0(s.second), Y1(s.second));
    std::sort(mirrored.begin(), mirrored.end(), shapeLess);
    for (int u : tn) {
      auto b = res.targets[u].shapes;
      std::sort(b.begin(), b.end(), shapeLess);
      if (res.targets[u].label == want && mirrored == b) map[t] = u;
    }
  }
  bool symmetric = map.size() == tp.size() && tp.size() == tn.size();
  NetRoute rp, rn;
  if (!symmetric) {
    res.notes.push_back("pair " + pair.p + " " + pair.n +
                        ": terminals are not mirror images; both legs routed on their own");
    if (!routeNet(pair.p, rp, nullptr, nullptr) || !routeNet(pair.n, rn, nullptr, nullptr)) return false;
    res.nets.push_back(rp);
    res.nets.push_back(rn);
    return true;
  }
  std::string nname = pair.n;
  if (!routeNet(pair.p, rp, &nname, &map)) return false;
  bool ok = true;
  NetRoute cand = mirrorRoute(rp, g, map, access_, ok);
  cand.net = pair.n;
  netId(pair.n);
  long long lenP = rp.length(g.g);
  std::vector<std::pair<int, int>> firstBad;
  // at most 16 rounds of moves (the cells take at most 2); a leg still not
  // free after them is routed on its own, with a note
  for (int iter = 0; ok && iter < 16; ++iter) {
    auto bad = badNodes(cand);
    if (iter == 0) firstBad = bad;
    if (bad.empty()) break;
    // candidates: each straight run through a bad node, whole or around the bad part,
    // shifted 1..3 tracks either way, with or without its vias moved along
    std::tuple<size_t, long long, int> bestScore{bad.size(), 0, 0};
    NetRoute best;
    bool found = false;
    std::set<std::pair<int, int>> badSet(bad.begin(), bad.end());
    for (auto [m, p0] : bad) {
      for (int step : {1, g.NX}) {
        auto has = [&](int a, int b) { return cand.edges[m].count({std::min(a, b), std::max(a, b)}) > 0; };
        if (!has(p0, p0 + step) && !has(p0, p0 - step)) continue;
        // the straight run through p0: at most a grid row or column of nodes
        std::vector<int> run{p0};
        size_t most = static_cast<size_t>(std::max(g.NX, g.NY));
        std::string tooLong = "net " + pair.n + ": a straight run longer than a grid row or column";
        while (has(run.front(), run.front() - step)) {
          if (run.size() == most) fail(tooLong);
          run.insert(run.begin(), run.front() - step);
        }
        while (has(run.back(), run.back() + step)) {
          if (run.size() == most) fail(tooLong);
          run.push_back(run.back() + step);
        }
        int k = static_cast<int>(run.size()) - 1, bi = k, bj = 0;
        for (int i = 0; i <= k; ++i)
          if (badSet.count({m, run[i]})) {
            bi = std::min(bi, i);
            bj = std::max(bj, i);
          }
        std::set<std::pair<int, int>> spans{{0, k}};
        for (int e1 = 0; e1 <= 2; ++e1)
          for (int e2 = 0; e2 <= 2; ++e2) {
            int i = std::max(0, bi - e1), j = std::min(k, bj + e2);
            if (j > i) spans.insert({i, j});
          }
        for (auto [i, j] : spans) {
          std::vector<int> sub(run.begin() + i, run.begin() + j + 1);
          int nvias = 0;
          for (int p : sub)
            for (int v = 0; v < 2; ++v) nvias += (v == m || v + 1 == m) && cand.vias[v].count(p);
          unsigned masks = 1u << std::min(nvias, 4);
          for (int d : {1, -1, 2, -2, 3, -3})
            for (unsigned mask = 0; mask < masks; ++mask) {
              NetRoute c;
              if (!shiftRun(cand, m, sub, step, d, mask, g, c)) continue;
              auto score = std::make_tuple(badNodes(c).size(), std::llabs(c.length(g.g) - lenP), std::abs(d));
              if (score < bestScore) {
                bestScore = score;
                best = c;
                found = true;
              }
            }
        }
      }
    }
    if (!found) ok = false;
    else cand = best;
  }
  if (ok && !badNodes(cand).empty()) ok = false;
  if (ok) {
    rn = cand;
    registerRoute(rn);
  } else {
    res.notes.push_back("pair " + pair.p + " " + pair.n + ": the mirror image of " + pair.p +
                        " could not be freed; " + pair.n + " routed on its own");
    if (!routeNet(pair.n, rn, nullptr, nullptr)) return false;
  }
  // unequal legs: tell routeCell where the image collided, for another try
  if (rn.length(g.g) != lenP)
    for (auto [m, p] : firstBad) {
      retry[pair.p].insert({m, p});
      retry[pair.p].insert({m, g.mirror(p)});
    }
  res.nets.push_back(rp);
  res.nets.push_back(rn);
  return true;
}

}  // namespace agil
