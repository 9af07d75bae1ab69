// layout.txt as docs/flow.md defines it.
#pragma once
#include <string>

#include "placer/placer.h"
#include "router/router.h"

namespace agil {

std::string layoutText(const Placed& placed, const RouteResult& r);

}  // namespace agil
