// Parse time of the kit's typical-corner Liberty, a mean over a fixed number of parses
#include <chrono>
#include <cstdio>
#include <exception>
#include <fstream>
#include <sstream>
#include <string>

#include <fmt/format.h>

#include "kit/kit.h"
#include "liberty/ast.h"

namespace {

const int parses = 20;

std::string read_text(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw cibank::kit::Error(fmt::format("cannot read {}", path));
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

int main()
{
    try {
        const cibank::kit::Kit kit = cibank::kit::Kit::open("ihp-sg13g2");
        const std::string path = kit.cell_liberty(cibank::kit::find_corner("typ")).string();
        const std::string text = read_text(path);

        // the file is read once, so that only the parse is timed; one untimed parse warms the allocator
        const std::size_t cells = cibank::liberty::parse(text, path).find_groups("cell").size();
        const auto start = std::chrono::steady_clock::now();
        for (int k = 0; k < parses; ++k) {
            if (cibank::liberty::parse(text, path).find_groups("cell").size() != cells)
                throw cibank::liberty::Error(fmt::format("parse {} of {} found another cell count", k, path));
        }
        const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

        fmt::print("{}: {} bytes, {} cells, {} parses, {:.1f} ms a parse\n", path, text.size(), cells, parses,
                   1e3 * seconds / parses);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "liberty_parse: %s\n", error.what());
        return 1;
    }
}
