#include "commands/reference.h"

#include <chrono>

#include <sys/resource.h>

#include <fmt/format.h>

namespace cibank::commands {

void run_reference(const reference::ReferenceOptions& options, std::ostream& out, std::ostream& log)
{
    const auto start = std::chrono::steady_clock::now();
    reference::run_reference(options, out, log);
    const double elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    // the CPU time of the ngspice runs, which the runner's own figure, their wall time, overstates
    // on a machine with more runs than cores
    rusage children{};
    getrusage(RUSAGE_CHILDREN, &children);
    const double cpu = static_cast<double>(children.ru_utime.tv_sec + children.ru_stime.tv_sec) +
                       1e-6 * static_cast<double>(children.ru_utime.tv_usec + children.ru_stime.tv_usec);
    log << fmt::format("cibank reference: {} at {} in {:.0f} s, {:.2f} core-minutes of ngspice CPU\n",
                       options.case_folder.string(), options.corner, elapsed, cpu / 60);
}

}  // namespace cibank::commands
