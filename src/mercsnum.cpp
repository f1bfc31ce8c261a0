#include <tcl.h>
#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <string>
#include <vector>

namespace {

constexpr int parameter_count = 7;
using Parameters = Eigen::Matrix<double, parameter_count, 1>;
using Eigen::MatrixXd;
using Eigen::VectorXd;

struct Failure {
    int id;
    std::string message;
};

struct Point {
    double nfin, vgs, vds, id, scale;
};

struct Summary {
    double cost, rms, worst;
    int worst_index;
};

// MODEL

// Drain current of the modified n-th power law, with its derivatives by
// {Vt0w f lambda0 n B m K} in gradient when asked; magnitudes for PMOS
double current(const Parameters &parameters, double nfin, double vgs, double vds, double *gradient = nullptr)
{
    const double vt0w = parameters[0], f = parameters[1], lambda = parameters[2], n = parameters[3],
                 b = parameters[4], m = parameters[5], k = parameters[6];
    if (gradient) {
        std::fill(gradient, gradient + parameter_count, 0.0);
    }

    // Cut-off
    const double threshold = vt0w + f / nfin;
    if (vgs <= threshold) {
        return 0.0;
    }

    // Saturation and linear region
    const double overdrive = vgs - threshold;
    const double per_fin = std::pow(overdrive, n);
    const double saturation = nfin * b * per_fin;
    const double modulation = 1.0 + lambda * vds;
    const double vdsat = k * std::pow(overdrive, m);
    const double ratio = vds < vdsat ? vds / vdsat : 1.0;
    const double shape = (2.0 - ratio) * ratio;
    const double id = saturation * modulation * shape;
    if (!gradient) {
        return id;
    }

    // Derivatives
    // knee is the change of id per relative change of the VDS/VDsat ratio; zero in saturation
    const double log_overdrive = std::log(overdrive);
    const double knee = saturation * modulation * (2.0 - 2.0 * ratio) * ratio;
    const double by_overdrive = (n * id - m * knee) / overdrive;
    gradient[0] = -by_overdrive;
    gradient[1] = -by_overdrive / nfin;
    gradient[2] = saturation * vds * shape;
    gradient[3] = id * log_overdrive;
    gradient[4] = nfin * per_fin * modulation * shape;
    gradient[5] = -knee * log_overdrive;
    gradient[6] = -knee / k;
    return id;
}

bool admissible(const Parameters &parameters)
{
    return parameters.allFinite() && parameters[3] > 0 && parameters[4] > 0 && parameters[5] > 0 &&
           parameters[6] > 0;
}

// Residuals (model - id) / scale, with the Jacobian when asked; false if one is not finite
bool evaluate(const Parameters &parameters, const std::vector<Point> &points, VectorXd &residuals,
              MatrixXd *jacobian)
{
    double gradient[parameter_count];
    for (size_t i = 0; i < points.size(); ++i) {
        const Point &point = points[i];
        const double model = current(parameters, point.nfin, point.vgs, point.vds, jacobian ? gradient : nullptr);
        residuals[i] = (model - point.id) / point.scale;
        if (!std::isfinite(residuals[i])) {
            return false;
        }
        if (jacobian) {
            for (int j = 0; j < parameter_count; ++j) {
                (*jacobian)(i, j) = gradient[j] / point.scale;
            }
        }
    }
    return jacobian == nullptr || jacobian->allFinite();
}

Summary summarize(const VectorXd &residuals)
{
    Eigen::Index worst_index;
    const double worst = residuals.cwiseAbs().maxCoeff(&worst_index);
    const double cost = residuals.squaredNorm();
    return Summary{cost, std::sqrt(cost / residuals.size()), worst, static_cast<int>(worst_index)};
}

// FIT

// Gauss-Newton with Levenberg damping. Convergence is judged on the undamped
// step at the current point, because a large mu shrinks the damped step and a
// test on it could stop far from the minimum.
int fit(const std::vector<Point> &points, Parameters &parameters, int limit, double tolerance)
{
    const int count = static_cast<int>(points.size());
    VectorXd residuals(count), trial_residuals(count);
    MatrixXd jacobian(count, parameter_count), trial_jacobian(count, parameter_count);
    if (!evaluate(parameters, points, residuals, &jacobian)) {
        throw Failure{1012, "the start gives a non-finite residual or derivative"};
    }
    double cost = residuals.squaredNorm();
    double mu = 1e-3;

    for (int iteration = 0;; ++iteration) {
        // Column scaling
        const VectorXd norms = jacobian.colwise().norm().transpose();
        const double floor = std::max(norms.maxCoeff() * 1e-14, std::numeric_limits<double>::min());
        const VectorXd scaling = norms.cwiseMax(floor);

        // Rank and undamped step
        const MatrixXd scaled = jacobian * scaling.cwiseInverse().asDiagonal();
        Eigen::ColPivHouseholderQR<MatrixXd> undamped(scaled);
        undamped.setThreshold(1e-10);  // pivots below this fraction of the largest count as zero
        if (undamped.rank() < parameter_count) {
            throw Failure{1013, "singular or rank-deficient problem (Jacobian rank " +
                                    std::to_string(undamped.rank()) + " of 7 at iteration " +
                                    std::to_string(iteration) + ")"};
        }
        const VectorXd scaled_step = undamped.solve(-residuals);
        const double step = scaled_step.norm() / scaling.cwiseProduct(parameters).norm();
        const double reduction = (scaled * scaled_step).squaredNorm();

        // Convergence
        // An exact fit counts as a small cost change once its rms residual is below the tolerance.
        if (step < tolerance && (reduction < tolerance * cost || cost < count * tolerance * tolerance)) {
            return iteration;
        }
        if (iteration == limit) {
            char state[64];
            std::snprintf(state, sizeof state, "relative step %.3g, cost %.6g", step, cost);
            throw Failure{1014, "no convergence within " + std::to_string(limit) + " iterations (" + state + ")"};
        }

        // Damped step
        MatrixXd stacked(count + parameter_count, parameter_count);
        stacked << jacobian, MatrixXd((std::sqrt(mu) * scaling).asDiagonal());
        VectorXd right(count + parameter_count);
        right << -residuals, VectorXd::Zero(parameter_count);
        const Parameters trial = parameters + Parameters(stacked.colPivHouseholderQr().solve(right));

        // Accept or raise mu
        if (admissible(trial) && evaluate(trial, points, trial_residuals, &trial_jacobian) &&
            trial_residuals.squaredNorm() < cost) {
            parameters = trial;
            residuals.swap(trial_residuals);
            jacobian.swap(trial_jacobian);
            cost = residuals.squaredNorm();
            mu = std::max(mu / 10.0, 1e-15);
        } else {
            mu = std::min(mu * 10.0, 1e30);
        }
    }
}

// TCL ARGUMENTS

std::string text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

double number(Tcl_Obj *object, const std::string &what)
{
    double value;
    if (Tcl_GetDoubleFromObj(nullptr, object, &value) != TCL_OK) {
        throw Failure{1002, what + " must be a number, not '" + Tcl_GetString(object) + "'"};
    }
    if (!std::isfinite(value)) {
        throw Failure{1005, what + " is not finite"};
    }
    return value;
}

std::vector<double> numbers(Tcl_Obj *list, int size, int id, const std::string &what)
{
    int count;
    Tcl_Obj **elements;
    if (Tcl_ListObjGetElements(nullptr, list, &count, &elements) != TCL_OK || count != size) {
        throw Failure{id, what + " must be a list of " + std::to_string(size) + " numbers, not '" +
                              Tcl_GetString(list) + "'"};
    }
    std::vector<double> values;
    for (int i = 0; i < size; ++i) {
        values.push_back(number(elements[i], what + " element " + std::to_string(i)));
    }
    return values;
}

Parameters parameters_of(Tcl_Obj *list)
{
    const std::vector<double> values = numbers(list, parameter_count, 1001, "params {Vt0w f lambda0 n B m K}");
    const Parameters parameters = Eigen::Map<const Parameters>(values.data());
    if (!admissible(parameters)) {
        throw Failure{1016, "params: n, B, m and K must be positive, not '" + std::string(Tcl_GetString(list)) + "'"};
    }
    return parameters;
}

void check_bias(double nfin, double vds, const std::string &where)
{
    if (nfin <= 0) {
        throw Failure{1003, where + "nfin must be positive, not " + text(nfin)};
    }
    if (vds < 0) {
        throw Failure{1004, where + "vds must not be negative (PMOS takes magnitudes), not " + text(vds)};
    }
}

std::vector<Point> points_of(Tcl_Obj *list, int least)
{
    int count;
    Tcl_Obj **elements;
    if (Tcl_ListObjGetElements(nullptr, list, &count, &elements) != TCL_OK) {
        throw Failure{1006, "points must be a list of {nfin vgs vds id scale}"};
    }
    if (count < least) {
        throw Failure{1008, std::to_string(count) + " point(s), at least " + std::to_string(least) + " needed"};
    }
    std::vector<Point> points;
    for (int i = 0; i < count; ++i) {
        const std::string where = "point " + std::to_string(i) + ": ";
        const std::vector<double> values = numbers(elements[i], 5, 1006, where + "{nfin vgs vds id scale}");
        const Point point{values[0], values[1], values[2], values[3], values[4]};
        check_bias(point.nfin, point.vds, where);
        if (point.scale <= 0) {
            throw Failure{1007, where + "scale must be positive, not " + text(point.scale)};
        }
        points.push_back(point);
    }
    return points;
}

Tcl_Obj *summary_dict(const Summary &summary)
{
    Tcl_Obj *result = Tcl_NewDictObj();
    Tcl_DictObjPut(nullptr, result, Tcl_NewStringObj("cost", -1), Tcl_NewDoubleObj(summary.cost));
    Tcl_DictObjPut(nullptr, result, Tcl_NewStringObj("rms", -1), Tcl_NewDoubleObj(summary.rms));
    Tcl_DictObjPut(nullptr, result, Tcl_NewStringObj("worst", -1), Tcl_NewDoubleObj(summary.worst));
    Tcl_DictObjPut(nullptr, result, Tcl_NewStringObj("worst_index", -1), Tcl_NewIntObj(summary.worst_index));
    return result;
}

Tcl_Obj *list_of(const double *values, int count)
{
    Tcl_Obj *list = Tcl_NewListObj(0, nullptr);
    for (int i = 0; i < count; ++i) {
        Tcl_ListObjAppendElement(nullptr, list, Tcl_NewDoubleObj(values[i]));
    }
    return list;
}

// COMMANDS

template <typename Body>
int command(Tcl_Interp *interp, Body body)
{
    try {
        Tcl_SetObjResult(interp, body());
        return TCL_OK;
    } catch (const Failure &failure) {
        char id[16];
        std::snprintf(id, sizeof id, "%04d", failure.id);
        const std::string message = "MERCS-" + std::string(id) + " " + failure.message;
        Tcl_SetObjResult(interp, Tcl_NewStringObj(message.c_str(), -1));
        Tcl_SetErrorCode(interp, "MERCS", id, nullptr);
        return TCL_ERROR;
    }
}

void check_count(int objc, int least, int most, const char *usage)
{
    if (objc < least || objc > most) {
        throw Failure{1000, std::string("wrong # args: should be \"") + usage + "\""};
    }
}

// Current or gradient at one bias
Tcl_Obj *device(int objc, Tcl_Obj *const objv[], bool with_gradient)
{
    check_count(objc, 5, 5, with_gradient ? "mercsnum::gradient params nfin vgs vds"
                                          : "mercsnum::nthpower params nfin vgs vds");
    const Parameters parameters = parameters_of(objv[1]);
    const double nfin = number(objv[2], "nfin"), vgs = number(objv[3], "vgs"), vds = number(objv[4], "vds");
    check_bias(nfin, vds, "");
    double gradient[parameter_count];
    const double id = current(parameters, nfin, vgs, vds, gradient);
    if (!std::isfinite(id) || !std::all_of(gradient, gradient + parameter_count, [](double value) {
            return std::isfinite(value);
        })) {
        throw Failure{1012, "params give a non-finite current or derivative"};
    }
    return with_gradient ? list_of(gradient, parameter_count) : Tcl_NewDoubleObj(id);
}

int nthpower_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    return command(interp, [&] { return device(objc, objv, false); });
}

int gradient_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    return command(interp, [&] { return device(objc, objv, true); });
}

int residuals_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    return command(interp, [&] {
        check_count(objc, 3, 3, "mercsnum::residuals params points");
        const Parameters parameters = parameters_of(objv[1]);
        const std::vector<Point> points = points_of(objv[2], 1);
        VectorXd residuals(points.size());
        if (!evaluate(parameters, points, residuals, nullptr)) {
            throw Failure{1012, "params give a non-finite residual"};
        }
        Tcl_Obj *result = summary_dict(summarize(residuals));
        Tcl_DictObjPut(nullptr, result, Tcl_NewStringObj("residuals", -1),
                       list_of(residuals.data(), static_cast<int>(residuals.size())));
        return result;
    });
}

int fit_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    return command(interp, [&] {
        const char *usage = "mercsnum::fit points start ?-iterations N? ?-tolerance T?";
        check_count(objc, 3, 7, usage);

        // Options
        // A relative step of 1e-12 lies at the rounding floor of a fit with 1% noise, so the default is 1e-9.
        int limit = 200;
        double tolerance = 1e-9;
        for (int i = 3; i < objc; i += 2) {
            const std::string option = Tcl_GetString(objv[i]);
            if ((option != "-iterations" && option != "-tolerance") || i + 1 >= objc) {
                throw Failure{1009, "bad option '" + option + "' or missing value: should be \"" + usage + "\""};
            }
            if (option == "-iterations" && (Tcl_GetIntFromObj(nullptr, objv[i + 1], &limit) != TCL_OK || limit < 1)) {
                throw Failure{1010, "-iterations must be a positive integer, not '" +
                                        std::string(Tcl_GetString(objv[i + 1])) + "'"};
            }
            if (option == "-tolerance") {
                tolerance = number(objv[i + 1], "-tolerance");
                if (tolerance <= 0 || tolerance >= 1) {
                    throw Failure{1011, "-tolerance must lie in (0, 1), not " + std::string(Tcl_GetString(objv[i + 1]))};
                }
            }
        }

        // Fit and result
        const std::vector<Point> points = points_of(objv[1], parameter_count);
        Parameters parameters = parameters_of(objv[2]);
        const int iterations = fit(points, parameters, limit, tolerance);
        VectorXd residuals(points.size());
        evaluate(parameters, points, residuals, nullptr);
        Tcl_Obj *result = summary_dict(summarize(residuals));
        Tcl_DictObjPut(nullptr, result, Tcl_NewStringObj("params", -1), list_of(parameters.data(), parameter_count));
        Tcl_DictObjPut(nullptr, result, Tcl_NewStringObj("iterations", -1), Tcl_NewIntObj(iterations));
        return result;
    });
}

} // namespace

extern "C" DLLEXPORT int Mercsnum_Init(Tcl_Interp *interp)
{
    if (Tcl_InitStubs(interp, "8.6", 0) == nullptr) {
        return TCL_ERROR;
    }
    Tcl_CreateObjCommand(interp, "::mercsnum::nthpower", nthpower_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::mercsnum::gradient", gradient_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::mercsnum::residuals", residuals_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::mercsnum::fit", fit_command, nullptr, nullptr);
    return Tcl_PkgProvide(interp, "mercsnum", "0.1");
}
