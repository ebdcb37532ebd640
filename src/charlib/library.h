// The cell library's Liberty text
#pragma once

#include <set>
#include <string>
#include <vector>

#include "charlib/characterise.h"
#include "liberty/ast.h"

namespace cibank::charlib {

// Library sg13g2_cibank_<corner>: the kit's header attributes and operating conditions, our own
// table templates, and every cell under its kit name. `command` is the command line that made it.
liberty::Group library_group(const CornerSetup& setup, const std::vector<CellResult>& cells,
                             const std::string& command);

// A committed library with the named cells rebuilt in place: each cell group of `rebuilt` takes the
// place of the group of the same name in `existing`, every other item of `existing` stays as it
// is, a template of `rebuilt` whose name `existing` lacks joins the templates (one of the same
// name stays, since every table writes its own axes), and the opening comment gains a sentence
// naming the cells and the `command` that rebuilt them. Both libraries must be of the same name.
// A named cell missing from either throws Error.
liberty::Group replace_cells(const liberty::Group& existing, const liberty::Group& rebuilt,
                             const std::vector<std::string>& cells, const std::string& command);

// Number in the header's units, as written in every table
std::string liberty_number(double value);

// Library group `name` that opens with `comment` and holds the kit's header attributes and its
// default operating conditions, as every library of ours carries them
liberty::Group library_header(const CornerSetup& setup, const std::string& name, const std::string& comment);

// One lu_table_template a kind and shape of table (cibank_delay_7x10, cibank_constraint_16x15,
// cibank_pulse_16), in the order they are first asked for. A template takes the axes of the
// first table of its shape; every table writes its own axes as well.
class TableTemplates {
public:
    explicit TableTemplates(const kit::LibertyHeader& header);

    // the template's name, made on first use
    std::string delay(const Table2D& table);
    std::string constraint(const Table2D& table);
    std::string pulse(const Table1D& table);

    const std::vector<liberty::Group>& groups() const { return groups_; }

private:
    kit::LibertyHeader header_;
    std::set<std::string> names_;
    std::vector<liberty::Group> groups_;
};

// Table groups of a timing group in the header's units. A delay table's index_2 is a load, a
// constraint table's the related pin's slew.
void add_delay_table(liberty::Group& timing, const std::string& name, const std::string& template_name,
                     const Table2D& table, const kit::LibertyHeader& header);
void add_constraint_table(liberty::Group& timing, const std::string& name, const std::string& template_name,
                          const Table2D& table, const kit::LibertyHeader& header);
void add_pulse_table(liberty::Group& timing, const std::string& name, const std::string& template_name,
                     const Table1D& table, const kit::LibertyHeader& header);

}  // namespace cibank::charlib
