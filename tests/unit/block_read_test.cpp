#include "block/block.h"

#include <fstream>
#include <string>

#include <gtest/gtest.h>

#include "block_example.h"
#include "expect_error.h"
#include "temp_folder.h"

namespace cibank::block {
namespace {

using cibank::test::expect_error_containing;
using cibank::test::TempFolder;
using test::register_description;
using test::register_netlist;

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path.string());
}

// A case folder with both files of the blocks given
class CaseFolder {
public:
    CaseFolder(const BlockDescription& description, const Netlist& netlist) {
        write_file(toml_path(), write_block_toml(description, {"written by the block tests"}));
        write_file(verilog_path(), write_block_verilog(netlist, {"written by the block tests"}));
    }

    const fs::path& path() const { return folder_.path(); }
    fs::path toml_path() const { return folder_.path() / "block.toml"; }
    fs::path verilog_path() const { return folder_.path() / "block.v"; }

    // "<what> in .../block.v but <other> in .../block.toml"
    std::string both(const std::string& in_verilog, const std::string& in_toml) const {
        return in_verilog + " in " + verilog_path().string() + " but " + in_toml + " in " +
               toml_path().string();
    }

private:
    TempFolder folder_{"cibank-block-test"};
};

TEST(Block, ReadBlockGivesBothFiles) {
    const CaseFolder folder(register_description(2, 2), register_netlist(2, 2));
    const Block block = read_block(folder.path());
    test::expect_same_description(block.description, register_description(2, 2));
    test::expect_same_netlist(block.netlist, register_netlist(2, 2));
}

TEST(Block, WidthDisagreementNamesBothFiles) {
    BlockDescription wider = register_description(4, 2);
    wider.ports[7] = test::bus("D", Direction::input, 4, 0);
    const CaseFolder folder(wider, register_netlist(4, 2));
    expect_error_containing<Error>([&] { read_block(folder.path()); },
                                   "D is " + folder.both("[3:0]", "[4:0]"));
}

TEST(Block, OtherDisagreementsNameBothFiles) {
    const Netlist netlist = register_netlist(2, 2);
    {
        BlockDescription description = register_description(2, 2);
        description.name = "rb2x3";
        const CaseFolder folder(description, netlist);
        expect_error_containing<Error>([&] { read_block(folder.path()); },
                                       "the module is " + folder.both("rb2x2", "rb2x3"));
    }
    {
        BlockDescription description = register_description(2, 2);
        description.ports[8].direction = Direction::input;
        const CaseFolder folder(description, netlist);
        expect_error_containing<Error>([&] { read_block(folder.path()); },
                                       "Q is " + folder.both("output", "input"));
    }
    {
        // output in block.toml matches output in block.v as well as three_state does
        BlockDescription description = register_description(2, 2);
        description.ports[8].direction = Direction::output;
        const CaseFolder folder(description, netlist);
        EXPECT_NO_THROW(read_block(folder.path()));
    }
    {
        BlockDescription description = register_description(2, 2);
        std::swap(description.ports[0], description.ports[1]);
        const CaseFolder folder(description, netlist);
        expect_error_containing<Error>([&] { read_block(folder.path()); },
                                       "port 1 is " + folder.both("CLK", "WE"));
    }
    {
        BlockDescription description = register_description(2, 2);
        description.ports.push_back(test::scalar("TEST", Direction::input));
        const CaseFolder folder(description, netlist);
        expect_error_containing<Error>(
            [&] { read_block(folder.path()); },
            "TEST is in " + folder.toml_path().string() + " but not in " +
                folder.verilog_path().string());
    }
    {
        BlockDescription description = register_description(2, 2);
        description.ports[10] = test::scalar("AQ", Direction::output);
        const CaseFolder folder(description, netlist);
        expect_error_containing<Error>([&] { read_block(folder.path()); },
                                       "AQ is " + folder.both("[0:1]", "a scalar"));
    }
    {
        BlockDescription description = register_description(2, 2);
        description.cells["read_port"] = "sg13g2_ebufn_4";
        const CaseFolder folder(description, netlist);
        expect_error_containing<Error>(
            [&] { read_block(folder.path()); },
            "instance read_port_0 is a sg13g2_ebufn_2 in " + folder.verilog_path().string() +
                ", which is not the cell of any role in " + folder.toml_path().string());
    }
}

TEST(Block, MissingFileIsNamed) {
    {
        const CaseFolder folder(register_description(2, 2), register_netlist(2, 2));
        fs::remove(folder.verilog_path());
        expect_error_containing<Error>([&] { read_block(folder.path()); },
                                       folder.verilog_path().string() + " is missing");
    }
    {
        const CaseFolder folder(register_description(2, 2), register_netlist(2, 2));
        fs::remove(folder.toml_path());
        expect_error_containing<Error>([&] { read_block(folder.path()); },
                                       folder.toml_path().string() + " is missing");
    }
}

TEST(Block, ParseErrorInCaseFolderNamesTheFile) {
    const CaseFolder folder(register_description(2, 2), register_netlist(2, 2));
    write_file(folder.verilog_path(), "module rb2x2 (CLK);\n  input CLK;\n");
    expect_error_containing<Error>([&] { read_block(folder.path()); },
                                   folder.verilog_path().string() + ":2: module rb2x2 has no "
                                                                    "endmodule");
}

}  // namespace
}  // namespace cibank::block
