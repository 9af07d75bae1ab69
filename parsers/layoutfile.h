// Reads layout.txt back (docs/flow.md): the match check measures the route
// lines of the file as written.
#pragma once
#include <string>
#include <vector>

#include "parsers/common.h"

namespace agil {

struct RouteLine {
  std::string net;
  Layer layer;
  int x0, y0, x1, y1;
  int line;
};

struct LayoutFile {
  std::string file;
  std::string cell;
  long width = 0, height = 0;
  std::vector<RouteLine> routes;
};

LayoutFile parseLayoutFile(const std::string& file);

}  // namespace agil
