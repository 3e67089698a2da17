#pragma once

#include "bench.hpp"
#include "loop_model.hpp"
#include "params.hpp"
#include "spice.hpp"

namespace dll {

// Random jitter at the model's lock point: impulse sensitivities from charge kicks into the
// clock path, device noise from .noise at the cycle's bias points, integrated with the loop's
// transfers. Prints the rj figures and returns the exit status.
int jitterBench(const Workspace& workspace, const Shared& shared, const LoopParameters& parameters,
                const dllmodel::Params& model, const dllmodel::LockResult& lock, double frequency);

}  // namespace dll
