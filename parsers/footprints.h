// footprints.txt (written by klayout/footprints.py): per PCell variant its
// bbox, terminal shapes and every other metal/via shape, origin at (0,0), R0.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "parsers/common.h"

namespace agil {

struct FpTerm {
  std::string name;
  Layer layer;
  Box box;
  int line;
};
struct FpShape {
  Layer layer;
  Box box;
  std::string term;  // "" when it connects to no terminal
  int line;
};
struct Footprint {
  std::string key;  // normalised: pcell then params sorted by name
  Box bbox;
  std::vector<FpTerm> terms;
  std::vector<FpShape> shapes;
  int line;
};

struct Footprints {
  std::string file;
  std::map<std::string, Footprint> byKey;
  // the footprint of a devices.txt key ("npn13G2 Nx=1 le=0.9u we=0.07u"), or null
  const Footprint* find(const std::string& deviceKey) const;
};

Footprints parseFootprints(const std::string& file);
// "pcell a=1 b=2" with the params sorted, so the order in a file does not matter
std::string normaliseKey(const std::vector<std::string>& tokens);

}  // namespace agil
