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

// IDsat and VDsat of the law at one overdrive
struct Saturation {
    double per_fin, current, voltage;
};

Saturation saturation_of(const Parameters &parameters, double nfin, double overdrive)
{
    const double n = parameters[3], b = parameters[4], m = parameters[5], k = parameters[6];
    const double per_fin = std::pow(overdrive, n);
    const double saturation = nfin * b * per_fin;
    const double vdsat = k * std::pow(overdrive, m);
    return Saturation{per_fin, saturation, vdsat};
}

// Drain current from IDsat and VDsat. knee is the change of the current per
// relative change of the VDS/VDsat ratio; zero in saturation.
struct Drain {
    double id, modulation, shape, knee;
};

Drain drain_of(double saturation, double vdsat, double lambda, double vds)
{
    const double modulation = 1.0 + lambda * vds;
    const double ratio = vds < vdsat ? vds / vdsat : 1.0;
    const double shape = (2.0 - ratio) * ratio;
    const double knee = saturation * modulation * (2.0 - 2.0 * ratio) * ratio;
    return Drain{saturation * modulation * shape, modulation, shape, knee};
}

// Drain current of the modified n-th power law, with its derivatives by
// {Vt0w f lambda0 n B m K} in gradient when asked; magnitudes for PMOS
double current(const Parameters &parameters, double nfin, double vgs, double vds, double *gradient = nullptr)
{
    const double vt0w = parameters[0], f = parameters[1], lambda = parameters[2], n = parameters[3],
                 m = parameters[5], k = parameters[6];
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
    const Saturation saturation = saturation_of(parameters, nfin, overdrive);
    const Drain drain = drain_of(saturation.current, saturation.voltage, lambda, vds);
    if (!gradient) {
        return drain.id;
    }

    // Derivatives
    const double log_overdrive = std::log(overdrive);
    const double by_overdrive = (n * drain.id - m * drain.knee) / overdrive;
    gradient[0] = -by_overdrive;
    gradient[1] = -by_overdrive / nfin;
    gradient[2] = saturation.current * vds * drain.shape;
    gradient[3] = drain.id * log_overdrive;
    gradient[4] = nfin * saturation.per_fin * drain.modulation * drain.shape;
    gradient[5] = -drain.knee * log_overdrive;
    gradient[6] = -drain.knee / k;
    return drain.id;
}

bool admissible(const Parameters &parameters)
{
    return parameters.allFinite() && parameters[3] > 0 && parameters[4] > 0 && parameters[5] > 0 &&
           parameters[6] > 0;
}

// Continuation below VGS1
struct Continuation {
    double vgs1, a, b;
};

// The law continued below VGS1 by IDsat and VDsat that leave it with their
// value and log slope at VGS1, each bent by its own curvature; derivatives by
// {a b} in gradient when asked. VGS1 must lie above Vt0.
double continued_current(const Parameters &parameters, const Continuation &continuation, double nfin, double vgs,
                         double vds, double *gradient = nullptr)
{
    if (gradient) {
        gradient[0] = gradient[1] = 0.0;
    }
    if (vgs >= continuation.vgs1) {
        return current(parameters, nfin, vgs, vds);
    }

    // Saturation and linear region
    const double overdrive = continuation.vgs1 - (parameters[0] + parameters[1] / nfin);
    const double offset = vgs - continuation.vgs1;
    const double squared = offset * offset;
    const Saturation at_vgs1 = saturation_of(parameters, nfin, overdrive);
    const double saturation =
        at_vgs1.current * std::exp(parameters[3] * offset / overdrive + continuation.a * squared);
    const double vdsat = at_vgs1.voltage * std::exp(parameters[5] * offset / overdrive + continuation.b * squared);
    const Drain drain = drain_of(saturation, vdsat, parameters[2], vds);

    // Derivatives
    if (gradient) {
        gradient[0] = drain.id * squared;
        gradient[1] = -drain.knee * squared;
    }
    return drain.id;
}

// Models for the fit
struct Law {
    static constexpr int size = parameter_count;
    static constexpr double typical = 0.0;  // no floor
    using Vector = Parameters;

    double current(const Vector &parameters, const Point &point, double *gradient) const
    {
        return ::current(parameters, point.nfin, point.vgs, point.vds, gradient);
    }
    bool admissible(const Vector &parameters) const { return ::admissible(parameters); }
};

struct Continued {
    static constexpr int size = 2;
    static constexpr double typical = 1.0;  // 1/V^2
    using Vector = Eigen::Vector2d;
    Parameters law;
    double vgs1;

    double current(const Vector &curvatures, const Point &point, double *gradient) const
    {
        return continued_current(law, Continuation{vgs1, curvatures[0], curvatures[1]}, point.nfin, point.vgs,
                                 point.vds, gradient);
    }
    bool admissible(const Vector &curvatures) const { return curvatures.allFinite(); }
};

// Residuals (model - id) / scale, with the Jacobian when asked; false if one is not finite
template <typename Model>
bool evaluate(const Model &model, const typename Model::Vector &parameters, const std::vector<Point> &points,
              VectorXd &residuals, MatrixXd *jacobian)
{
    double gradient[Model::size];
    for (size_t i = 0; i < points.size(); ++i) {
        const Point &point = points[i];
        const double value = model.current(parameters, point, jacobian ? gradient : nullptr);
        residuals[i] = (value - point.id) / point.scale;
        if (!std::isfinite(residuals[i])) {
            return false;
        }
        if (jacobian) {
            for (int j = 0; j < Model::size; ++j) {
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
// test on it could stop far from the minimum. The relative step is taken
// against at least ||D|| times the model's typical parameter size, because
// the curvatures start at zero; the law has no such floor.
template <typename Model>
int fit(const Model &model, const std::vector<Point> &points, typename Model::Vector &parameters, int limit,
        double tolerance)
{
    constexpr int size = Model::size;
    const int count = static_cast<int>(points.size());
    VectorXd residuals(count), trial_residuals(count);
    MatrixXd jacobian(count, size), trial_jacobian(count, size);
    if (!evaluate(model, parameters, points, residuals, &jacobian)) {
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
        if (undamped.rank() < size) {
            throw Failure{1013, "singular or rank-deficient problem (Jacobian rank " +
                                    std::to_string(undamped.rank()) + " of " + std::to_string(size) +
                                    " at iteration " + std::to_string(iteration) + ")"};
        }
        const VectorXd scaled_step = undamped.solve(-residuals);
        const double reach = std::max(scaling.cwiseProduct(parameters).norm(), scaling.norm() * Model::typical);
        const double step = scaled_step.norm() / reach;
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
        MatrixXd stacked(count + size, size);
        stacked << jacobian, MatrixXd((std::sqrt(mu) * scaling).asDiagonal());
        VectorXd right(count + size);
        right << -residuals, VectorXd::Zero(size);
        const typename Model::Vector trial =
            parameters + typename Model::Vector(stacked.colPivHouseholderQr().solve(right));

        // Accept or raise mu
        if (model.admissible(trial) && evaluate(model, trial, points, trial_residuals, &trial_jacobian) &&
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

// IDsat below VGS1 must rise with VGS down to 0 V for every fin count. The
// slope of its exponent, n/(VGS1 - Vt0) + 2 a (VGS - VGS1), is linear in VGS,
// so only a positive a can turn it and the turn is checked against 0 V.
void check_rise(const Parameters &parameters, double vgs1, double a, const std::vector<Point> &points)
{
    if (a <= 0) {
        return;
    }
    double turn = -std::numeric_limits<double>::infinity();
    double turn_nfin = 0;
    for (const Point &point : points) {
        const double overdrive = vgs1 - (parameters[0] + parameters[1] / point.nfin);
        const double vgs = vgs1 - parameters[3] / (2.0 * a * overdrive);
        if (vgs > turn) {
            turn = vgs;
            turn_nfin = point.nfin;
        }
    }
    if (turn > 0) {
        char state[256];
        std::snprintf(state, sizeof state,
                      "a = %.6g 1/V^2 makes IDsat fall with VGS below VGS1: the slope of ln IDsat is zero at "
                      "VGS = %.6g V for nfin %.6g",
                      a, turn, turn_nfin);
        throw Failure{1019, state};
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

Continuation continuation_of(Tcl_Obj *list)
{
    const std::vector<double> values = numbers(list, 3, 1015, "continuation {vgs1 a b}");
    return Continuation{values[0], values[1], values[2]};
}

void check_continuation(const Parameters &parameters, double vgs1, double nfin, const std::string &where)
{
    const double threshold = parameters[0] + parameters[1] / nfin;
    if (vgs1 <= threshold) {
        throw Failure{1017, where + "VGS1 " + text(vgs1) + " V is not above Vt0 " + text(threshold) + " V of nfin " +
                                text(nfin) + ", so the law has no slope to continue"};
    }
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

// Current or gradient at one bias. With a continuation the gradient is by {a b}.
Tcl_Obj *device(int objc, Tcl_Obj *const objv[], bool with_gradient)
{
    check_count(objc, 5, 6, with_gradient ? "mercsnum::gradient params nfin vgs vds ?continuation?"
                                          : "mercsnum::nthpower params nfin vgs vds ?continuation?");
    const Parameters parameters = parameters_of(objv[1]);
    const double nfin = number(objv[2], "nfin"), vgs = number(objv[3], "vgs"), vds = number(objv[4], "vds");
    check_bias(nfin, vds, "");
    double gradient[parameter_count];
    int size = parameter_count;
    double id;
    if (objc == 6) {
        const Continuation continuation = continuation_of(objv[5]);
        check_continuation(parameters, continuation.vgs1, nfin, "");
        id = continued_current(parameters, continuation, nfin, vgs, vds, gradient);
        size = Continued::size;
    } else {
        id = current(parameters, nfin, vgs, vds, gradient);
    }
    if (!std::isfinite(id) || !std::all_of(gradient, gradient + size, [](double value) {
            return std::isfinite(value);
        })) {
        throw Failure{1012, "params give a non-finite current or derivative"};
    }
    return with_gradient ? list_of(gradient, size) : Tcl_NewDoubleObj(id);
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
        check_count(objc, 3, 4, "mercsnum::residuals params points ?continuation?");
        const Parameters parameters = parameters_of(objv[1]);
        const std::vector<Point> points = points_of(objv[2], 1);
        VectorXd residuals(points.size());
        bool finite;
        if (objc == 4) {
            const Continuation continuation = continuation_of(objv[3]);
            for (size_t i = 0; i < points.size(); ++i) {
                check_continuation(parameters, continuation.vgs1, points[i].nfin, "point " + std::to_string(i) + ": ");
            }
            const Continued model{parameters, continuation.vgs1};
            finite = evaluate(model, Continued::Vector(continuation.a, continuation.b), points, residuals, nullptr);
        } else {
            finite = evaluate(Law{}, parameters, points, residuals, nullptr);
        }
        if (!finite) {
            throw Failure{1012, "params give a non-finite residual"};
        }
        Tcl_Obj *result = summary_dict(summarize(residuals));
        Tcl_DictObjPut(nullptr, result, Tcl_NewStringObj("residuals", -1),
                       list_of(residuals.data(), static_cast<int>(residuals.size())));
        return result;
    });
}

// Fit limits
struct Limits {
    int iterations = 200;
    double tolerance = 1e-9;  // a relative step of 1e-12 lies at the rounding floor of a fit with 1% noise
    Tcl_Obj *start = nullptr;
};

// Options from objv[first] on; -start only where start is allowed
Limits limits_of(int objc, Tcl_Obj *const objv[], int first, bool with_start, const char *usage)
{
    Limits limits;
    for (int i = first; i < objc; i += 2) {
        const std::string option = Tcl_GetString(objv[i]);
        const bool known = option == "-iterations" || option == "-tolerance" || (with_start && option == "-start");
        if (!known || i + 1 >= objc) {
            throw Failure{1009, "bad option '" + option + "' or missing value: should be \"" + usage + "\""};
        }
        if (option == "-iterations" &&
            (Tcl_GetIntFromObj(nullptr, objv[i + 1], &limits.iterations) != TCL_OK || limits.iterations < 1)) {
            throw Failure{1010, "-iterations must be a positive integer, not '" +
                                    std::string(Tcl_GetString(objv[i + 1])) + "'"};
        }
        if (option == "-tolerance") {
            limits.tolerance = number(objv[i + 1], "-tolerance");
            if (limits.tolerance <= 0 || limits.tolerance >= 1) {
                throw Failure{1011, "-tolerance must lie in (0, 1), not " + std::string(Tcl_GetString(objv[i + 1]))};
            }
        }
        if (option == "-start") {
            limits.start = objv[i + 1];
        }
    }
    return limits;
}

int fit_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    return command(interp, [&] {
        const char *usage = "mercsnum::fit points start ?-iterations N? ?-tolerance T?";
        check_count(objc, 3, 7, usage);
        const Limits limits = limits_of(objc, objv, 3, false, usage);

        // Fit and result
        const std::vector<Point> points = points_of(objv[1], parameter_count);
        Parameters parameters = parameters_of(objv[2]);
        const int iterations = fit(Law{}, points, parameters, limits.iterations, limits.tolerance);
        VectorXd residuals(points.size());
        evaluate(Law{}, parameters, points, residuals, nullptr);
        Tcl_Obj *result = summary_dict(summarize(residuals));
        Tcl_DictObjPut(nullptr, result, Tcl_NewStringObj("params", -1), list_of(parameters.data(), parameter_count));
        Tcl_DictObjPut(nullptr, result, Tcl_NewStringObj("iterations", -1), Tcl_NewIntObj(iterations));
        return result;
    });
}

int fit_below_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    return command(interp, [&] {
        const char *usage = "mercsnum::fit_below points params vgs1 ?-start {a b}? ?-iterations N? ?-tolerance T?";
        check_count(objc, 4, 10, usage);
        const Limits limits = limits_of(objc, objv, 4, true, usage);

        // Points below VGS1
        const Parameters parameters = parameters_of(objv[2]);
        const double vgs1 = number(objv[3], "vgs1");
        const std::vector<Point> points = points_of(objv[1], 0);
        for (size_t i = 0; i < points.size(); ++i) {
            const std::string where = "point " + std::to_string(i) + ": ";
            if (points[i].vgs >= vgs1) {
                throw Failure{1018, where + "vgs " + text(points[i].vgs) + " is not below VGS1 " + text(vgs1)};
            }
            check_continuation(parameters, vgs1, points[i].nfin, where);
        }
        if (points.size() < Continued::size) {
            throw Failure{1008, std::to_string(points.size()) + " point(s) below VGS1, at least " +
                                    std::to_string(Continued::size) + " needed"};
        }

        // Fit and result
        Continued::Vector curvatures = Continued::Vector::Zero();
        if (limits.start) {
            const std::vector<double> values = numbers(limits.start, 2, 1015, "-start {a b}");
            curvatures << values[0], values[1];
        }
        const Continued model{parameters, vgs1};
        const int iterations = fit(model, points, curvatures, limits.iterations, limits.tolerance);
        check_rise(parameters, vgs1, curvatures[0], points);
        VectorXd residuals(points.size());
        evaluate(model, curvatures, points, residuals, nullptr);
        Tcl_Obj *result = summary_dict(summarize(residuals));
        Tcl_DictObjPut(nullptr, result, Tcl_NewStringObj("curvatures", -1), list_of(curvatures.data(), 2));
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
    Tcl_CreateObjCommand(interp, "::mercsnum::fit_below", fit_below_command, nullptr, nullptr);
    return Tcl_PkgProvide(interp, "mercsnum", "0.1");
}
