// The match check (gate 6, specification 5.4): each pair's leg lengths from
// the route lines of a layout.txt, tolerance min(500 nm, 1 % of the shorter
// leg) rounded down to whole nm.
#pragma once
#include <string>
#include <vector>

#include "parsers/layoutfile.h"
#include "parsers/place.h"

namespace agil {

struct PairMatch {
  std::string p, n;
  long long lenP, lenN, mismatch, tol;
  bool pass;
};

long long matchTolerance(long long lenP, long long lenN);
// fails (agil: ...) when a pair's leg has no route lines: the check cannot run
std::vector<PairMatch> measurePairs(const LayoutFile& lf, const std::vector<PairLine>& pairs);
std::string matchText(const std::vector<PairMatch>& m);
// the pair furthest past its tolerance, or null when all pass
const PairMatch* worstPair(const std::vector<PairMatch>& m);

}  // namespace agil
