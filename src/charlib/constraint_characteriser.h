// Constraint tables of one cell at one corner, each value a bisection in ngspice
#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <set>
#include <string>
#include <vector>

#include "charlib/characterise.h"
#include "charlib/constraint.h"
#include "charlib/constraint_deck.h"
#include "kit/kit.h"
#include "liberty/ast.h"
#include "spice/runner.h"

namespace cibank::charlib {

// Bilinear interpolation of the bisected values around a point, the seed of its bisection; false
// when the four corners around it are not all known
bool interpolated_seed(const std::map<Point, BisectionPoint>& store, const Point& point, double& seed);

class ConstraintCharacteriser {
public:
    ConstraintCharacteriser(const kit::Kit& kit, CornerSetup setup, spice::Runner& runner,
                            std::filesystem::path decks_folder, ConstraintMethod method = {});

    // Every constraint timing group the kit's Liberty of the corner lists for the cell, plus the
    // low CLK pulse of a flop where the kit lists only the high one, in the kit's order
    std::vector<ConstraintResult> characterise(const std::string& cell);

    // Only the named tables (cell/pin-related_pin/timing_type/table); a name the kit does not
    // list throws Error
    std::vector<ConstraintResult> characterise(const std::string& cell, const std::set<std::string>& tables);

    const ConstraintMethod& method() const { return method_; }

private:
    const liberty::Group& kit_library();

    const kit::Kit& kit_;
    CornerSetup setup_;
    spice::Runner& runner_;
    std::filesystem::path decks_folder_;
    ConstraintMethod method_;
    std::unique_ptr<liberty::Group> library_;
};

}  // namespace cibank::charlib
