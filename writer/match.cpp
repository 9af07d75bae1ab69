#include "writer/match.h"

#include <algorithm>
#include <map>
#include <sstream>

namespace agil {

long long matchTolerance(long long lenP, long long lenN) {
  long long shorter = std::min(lenP, lenN);
  return std::min(500LL, shorter / 100);
}

std::vector<PairMatch> measurePairs(const LayoutFile& lf, const std::vector<PairLine>& pairs) {
  std::map<std::string, long long> len;
  for (auto& r : lf.routes) len[r.net] += std::llabs(static_cast<long long>(r.x1) - r.x0) + std::llabs(static_cast<long long>(r.y1) - r.y0);
  std::vector<PairMatch> out;
  for (auto& p : pairs) {
    for (auto* net : {&p.p, &p.n})
      if (!len.count(*net)) fail(lf.file + ": no route lines for net " + *net + " of pair " + p.p + " " + p.n);
    long long a = len[p.p], b = len[p.n];
    long long d = std::llabs(a - b), t = matchTolerance(a, b);
    out.push_back({p.p, p.n, a, b, d, t, d <= t});
  }
  return out;
}

std::string matchText(const std::vector<PairMatch>& m) {
  std::ostringstream o;
  for (auto& x : m)
    o << "pair " << x.p << " " << x.n << " len " << x.lenP << " " << x.lenN << " mismatch " << x.mismatch << " tol "
      << x.tol << " " << (x.pass ? "PASS" : "FAIL") << "\n";
  return o.str();
}

const PairMatch* worstPair(const std::vector<PairMatch>& m) {
  const PairMatch* worst = nullptr;
  for (auto& x : m)
    if (!x.pass && (!worst || x.mismatch - x.tol > worst->mismatch - worst->tol)) worst = &x;
  return worst;
}

}  // namespace agil
