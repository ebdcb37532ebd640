#include "commands/reference.h"

#include <chrono>

#include <fmt/format.h>

namespace cibank::commands {

void run_reference(const reference::ReferenceOptions& options, std::ostream& out, std::ostream& log)
{
    const auto start = std::chrono::steady_clock::now();
    reference::run_reference(options, out, log);
    const double elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    log << fmt::format("cibank reference: {} at {} in {:.0f} s\n", options.case_folder.string(), options.corner, elapsed);
}

}  // namespace cibank::commands
